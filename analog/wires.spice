* Estimated wire loads between the core and the rest of the top level, until the core is drawn and extracted.
* Gate lines: ~1 mm of metal 3/4 strap from each driver to the middle of its switch array (about 30 mohm/sq,
* 20 um wide -> ~1.5 ohm; half of it seen at the middle of a distributed line -> 0.5 ohm, plus ~1 pF to ground).
* Well feeds of the drivers: same length, 0.5 ohm. Logic lines to the trim logic: ~300 um of metal 2, ~30 fF.
.subckt wires ga_c ga gb_c gb wa_c wa wb_c wb dla dlb pola polb gnd
rga ga_c ga 0.5
rgb gb_c gb 0.5
cga ga_c gnd 1p
cgb gb_c gnd 1p
rwa wa_c wa 0.5
rwb wb_c wb 0.5
cdla dla gnd 30f
cdlb dlb gnd 30f
cpola pola gnd 30f
cpolb polb gnd 30f
.ends wires
