Divider ratio, delay and power check
.include header.spice
.include cells.spice

.param fin=500e6 s0=0 s1=0
.param tper={1/fin}
.param tedge={min(0.1*tper, 333p)}

* supplies
* The supplies and selects ramp up from zero over 2 ns, because the operating
* point of the dynamic nodes fails to converge at some corners.
Vdd vdd 0 pwl(0 0 2n {vdd})
Vdiv vdd_div 0 pwl(0 0 2n {vdd})
Vsupply supply 0 {vdd}

* oscillator stand-in
* The ring's output inverter is stood in for by a 1u/2u inverter, driven from
* a pulse source through 200 ohm with 10 % edges.
Vsrc src 0 pulse(0 {vdd} {tper} {tedge} {tedge} {0.5*tper-tedge} {tper})
Rsrc src osc_in 200
XNosc osc osc_in 0 0 sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XPosc osc osc_in vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
Cosc osc 0 3f
Vin osc in 0

* ratio select
Vsel0 nsel0 0 pwl(0 0 2n {s0*vdd})
Vsel1 nsel1 0 pwl(0 0 2n {s1*vdd})

Xdiv vdd_div 0 in nsel0 nsel1 fb fb_clk cnt_clk vdd_div div

* detector
* The detector's own cell is the FB load. REF is held low, so only its FB
* input, about 1.5 um of gate, matters here.
Cfb fb 0 3f
Xpfd vdd 0 0 fb up upb dn dnb pfd
Cup up 0 2f
Cupb upb 0 2f
Cdn dn 0 2f
Cdnb dnb 0 2f

* logic inputs
Cfb_clk fb_clk 0 10f
Ccnt_clk cnt_clk 0 10f

.control
echo "div_check: figures from the schematic"

* Run the top case at 1.4 GHz at every corner and crossing
* The ring's fastest band reaches 1335 MHz at ff and up to 1214 MHz at the
* crossings at 1.14 V, so a choice by supply alone fell short of it there.
op
let value = v(supply)
set supply = "$&value"
set ftop = "1.4e9"
set errors = 0

foreach f 300e6 500e6 $ftop
  set delay_low = 1e6
  set delay_high = -1e6
  foreach s1 0 1
    foreach s0 0 1
      let code = 2*$s1 + $s0
      let fm = $f/1e6

      * Run 500 MHz for code 01 alone
      if fm <> 500 | code = 1
      alterparam fin=$f
      alterparam s0=$s0
      alterparam s1=$s1
      reset
      let tstep = 1/(50*$f)
      let tstop = 84/$f
      tran $&tstep $&tstop
      let code = 2*$s1 + $s0
      let fm = $f/1e6
      let n = 8 + 2*code
      if n > 12
        let n = 12
      end
      let half = $supply/2

      * Time four whole FB periods after the first
      meas tran in_a when v(in)=$&half rise=4
      meas tran in_b when v(in)=$&half rise=24
      meas tran fb_a when v(fb)=$&half rise=2
      meas tran fb_c when v(fb)=$&half rise=3
      meas tran fb_d when v(fb)=$&half rise=4
      meas tran fb_e when v(fb)=$&half rise=5
      meas tran fb_b when v(fb)=$&half rise=6
      meas tran cnt_a when v(cnt_clk)=$&half rise=4
      meas tran cnt_b when v(cnt_clk)=$&half rise=12
      let tin = (in_b - in_a)/20
      let ratio = (fb_b - fb_a)/4/tin
      let cnt_ratio = (cnt_b - cnt_a)/8/tin
      let periods = vector(4)
      let periods[0] = fb_c - fb_a
      let periods[1] = fb_d - fb_c
      let periods[2] = fb_e - fb_d
      let periods[3] = fb_b - fb_e
      let spread = (vecmax(periods) - vecmin(periods))/tin
      echo "div_ratio_c{$s1}{$s0}_f$&fm = $&ratio"
      echo "div_cnt_ratio_c{$s1}{$s0}_f$&fm = $&cnt_ratio"
      if abs(ratio - n) > 0.01 | abs(cnt_ratio - 4) > 0.01 | spread > 0.01
        let value = $errors + 1
        set errors = "$&value"
      end

      * Delay from the last IN edge before the FB edge
      let lag = fb_a - in_a
      let delay = (lag - tin*floor(lag/tin))*1e12
      echo "div_delay_ps_c{$s1}{$s0}_f$&fm = $&delay"
      if delay < $delay_low
        set delay_low = "$&delay"
      end
      if delay > $delay_high
        set delay_high = "$&delay"
      end

      * Power over four FB periods, and charge into IN per rising edge
      if fm = 500
        meas tran idd avg i(Vdiv) from=$&fb_a to=$&fb_b
        let power = -idd*$supply*1e6
        echo "div_power_uw_f500 = $&power"
        let q_from = in_a - tin/4
        let q_to = in_a + tin/4
        meas tran qin integ i(Vin) from=$&q_from to=$&q_to
        let cin = qin/$supply*1e15
        echo "div_input_ff = $&cin"
      end
      end
    end
  end

  * The FB edge must keep one delay from the input edge whatever the ratio
  let fm = $f/1e6
  if fm <> 500
    let delay_spread = $delay_high - $delay_low
    echo "div_delay_spread_ps_f$&fm = $&delay_spread"
    if delay_spread > 2
      let value = $errors + 1
      set errors = "$&value"
    end
  end
end
echo "div_ratio_errors = $errors"
.endc
.end
