* comparator delay of the drawn pair alone, with the bias generator as a schematic part of the bench
* slicer_delay's deck, whose title line is a comment so that it can follow here; the pair's
* configuration lists the drawn pair as its one cell, and this deck brings the bias generator's
* netlist, which stays a schematic because the drawn core is the comparator pair alone
.include ../cells/bias_gen.spice
.include slicer_delay.sp
