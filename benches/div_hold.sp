Divider dynamic hold at low input frequency
.include header.spice
.include cells.spice

.param fin=100e6 s0=0 s1=1
.param tper={1/fin}
.param tedge=100p
.param tramp={max(2n, 0.4*tper)}

* supplies
* The supplies and selects ramp up from zero over 2 ns or more, because the
* operating point of the dynamic nodes fails to converge at some corners. The
* ramp spans 20 time steps at least, or the start fails at low frequency.
Vdd vdd 0 pwl(0 0 {tramp} {vdd})
Vdiv vdd_div 0 pwl(0 0 {tramp} {vdd})
Vsupply supply 0 {vdd}

* oscillator stand-in
* The ring's output inverter is stood in for by a 1u/2u inverter, driven from
* a pulse source through 200 ohm with 100 ps edges.
Vsrc src 0 pulse(0 {vdd} {tper} {tedge} {tedge} {0.5*tper-tedge} {tper})
Rsrc src osc_in 200
XNosc osc osc_in 0 0 sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XPosc osc osc_in vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
Cosc osc 0 3f
Vin osc in 0

* ratio select
Vsel0 nsel0 0 pwl(0 0 {tramp} {s0*vdd})
Vsel1 nsel1 0 pwl(0 0 {tramp} {s1*vdd})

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
echo "div_hold: figures from the schematic"
op
let value = v(supply)
set supply = "$&value"
set lowest = 0
set failed = 0

* Step the input down until a count goes wrong
foreach f 100e6 50e6 30e6 20e6 10e6
  alterparam fin=$f
  reset
  let tstep = 1/(50*$f)
  let tstop = 84/$f
  tran $&tstep $&tstop
  let fm = $f/1e6
  let half = $supply/2
  meas tran in_a when v(in)=$&half rise=4
  meas tran in_b when v(in)=$&half rise=24
  meas tran fb_a when v(fb)=$&half rise=2
  meas tran fb_b when v(fb)=$&half rise=6
  meas tran cnt_a when v(cnt_clk)=$&half rise=4
  meas tran cnt_b when v(cnt_clk)=$&half rise=12
  let tin = (in_b - in_a)/20
  let ratio = (fb_b - fb_a)/4/tin
  let cnt_ratio = (cnt_b - cnt_a)/8/tin
  echo "div_hold_ratio_c10_f$&fm = $&ratio"
  echo "div_hold_cnt_ratio_f$&fm = $&cnt_ratio"
  if abs(ratio - 12) < 0.01 & abs(cnt_ratio - 4) < 0.01 & $failed = 0
    set lowest = "$&fm"
  else
    set failed = 1
  end
end
echo "div_hold_lowest_mhz = $lowest"
.endc
.end
