load magic_pair

# M1 DRAIN ON THE RIGHT
box 0 0 1um 0.5um
paint ndiff
box 0.4um 0 0.6um 0.5um
paint nfet
box 0.4um -0.2um 0.6um 0um
paint poly
box 0.4um 0.5um 0.6um 0.7um
paint poly
box 0.7um 0.1um 0.95um 0.4um
paint ndc
box 0.6um -0.1um 1.1um 0.6um
paint metal1
# a point label
box 0.8um 0.25um 0.8um 0.25um
label m1 c metal1

# M2 DRAIN ON THE LEFT
# Its Activ starts 3 um right of m1's drain.
box 4um 0 5um 0.5um
paint ndiff
box 4.4um 0 4.6um 0.5um
paint nfet
box 4.4um -0.2um 4.6um 0um
paint poly
box 4.4um 0.5um 4.6um 0.7um
paint poly
box 4.05um 0.1um 4.3um 0.4um
paint ndc
# a label with an area, which Magic also streams as a box on 8/25
box 4.1um 0.2um 4.2um 0.3um
label m2 FreeSans 0.1 0 0 0 c metal1

# PMOS DRAINS
# Drawn as pdiff alone, so that the pSD over them is Magic's own, and
# joined by Metal1 down to each node's NMOS drain contact. m1's PMOS drain
# sits 1.5 um above its NMOS drain and m2's 2.5 um above its own.
box -0.5um 1.5um 5.5um 4um
paint nwell

box 0 2um 1um 2.5um
paint pdiff
box 0.4um 2um 0.6um 2.5um
paint pfet
box 0.4um 1.8um 0.6um 2um
paint poly
box 0.4um 2.5um 0.6um 2.7um
paint poly
box 0.7um 2.1um 0.95um 2.4um
paint pdc
box 0.7um 0.5um 0.9um 2.2um
paint metal1

box 4um 3um 5um 3.5um
paint pdiff
box 4.4um 3um 4.6um 3.5um
paint pfet
box 4.4um 2.8um 4.6um 3um
paint poly
box 4.4um 3.5um 4.6um 3.7um
paint poly
box 4.05um 3.1um 4.3um 3.4um
paint pdc
box 4.1um 0.3um 4.25um 3.2um
paint metal1

save magic_pair
gds write magic_pair.gds
quit -noprompt
