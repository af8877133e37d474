* wires: estimated loads between the core and the rest of the top level, until the core is drawn and extracted
.subckt wires ga_c ga gb_c gb wa_c wa wb_c wb dla dlb pola polb gnd
rga ga_c ga 0.5   $ ~1 mm of metal 3/4 strap, 20 um wide (~1.5 ohm), seen at the middle of the switch array
rgb gb_c gb 0.5   $ as rga
cga ga_c gnd 1p   $ the strap's capacitance to ground
cgb gb_c gnd 1p   $ as cga
rwa wa_c wa 0.5   $ the drivers' well feeds, same length
rwb wb_c wb 0.5   $ as rwa
cdla dla gnd 30f  $ ~300 um of metal 2 to the trim logic
cdlb dlb gnd 30f  $ as cdla
cpola pola gnd 30f  $ as cdla
cpolb polb gnd 30f  $ as cdla
.ends wires
