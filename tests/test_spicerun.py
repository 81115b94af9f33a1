"""Run helpers: the source that a run's first line names"""

from benches import spicerun

CELLS = """* pfd, extracted by Magic
.subckt pfd VDD VSS REF FB UP UPB DN DNB
X1 UP REF VDD VDD sg13_lv_pmos w=1u l=0.13u
.ends
* cp, extracted by Magic
.subckt cp VDD VSS UP UPB DN DNB ICP0 ICP1 PRESET IREF OUT
X1 OUT UP VDD VDD sg13_lv_pmos w=1u l=0.13u
.ends
* vco, extracted by Magic, fingers merged
.subckt vco VDD VSS VCTRL EN BAND0 BAND1 BAND2 OUT
X1 OUT VCTRL VSS VSS sg13_lv_nmos w=1u l=0.13u
.ends
.subckt div VDD VSS IN NSEL0 NSEL1 FB FBCLK CNTCLK EN
X1 FB IN VSS VSS sg13_lv_nmos w=1u l=0.13u
.ends
.subckt front VDD VSS REF FB UP DN
Xd VDD VSS REF FB UP upb DN dnb pfd
.ends
"""


def test_a_deck_names_only_the_drawn_blocks_it_holds():
    deck = "* divider alone\n.include cells.spice\nXdiv vdd 0 in 0 0 fb fbclk cnt vdd div\n.end\n"
    held = spicerun.deck_blocks(deck, CELLS)
    print(f"divider deck holds {sorted(held)}: {spicerun.source(CELLS, held)}")
    assert held == {"div"}
    assert spicerun.source(CELLS, held) == "the schematic"


def test_a_level_between_brings_its_blocks():
    deck = ("* detector through a level\n.subckt local a b\nXc a b 0 0 0 0 0 0 0 0 0 cp\n.ends\n"
            "Xf vdd 0 ref fb up\n+ dn front\nXl a b local\n.end\n")
    held = spicerun.deck_blocks(deck, CELLS)
    print(f"deck holds {sorted(held)}: {spicerun.source(CELLS, held)}")
    assert held == {"front", "pfd", "local", "cp"}
    assert spicerun.source(CELLS, held) == "the schematic with the extracted pfd and cp"


def test_without_a_list_every_extracted_block_is_named():
    assert spicerun.source(CELLS) == "the schematic with the extracted pfd and cp and vco"
