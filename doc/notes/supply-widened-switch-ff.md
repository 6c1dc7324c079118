# Widened fine switch refused at ff

The first supply run at ff_n40C_1v89 and 800 MHz, on the cells of commit 8c077e6 (nfet
switch to a pmos capacitor), stopped in its sweep deck with "could not find a valid
modelname" for the nfet switch of the widened unit that stands for 80 fine units
(w = 33.6 um, nf = 80, l = 0.15 um). In the error line the value of `l` carries the
instance prefix (`l= xbank_l0.x1.xs. 1.5e-01`), so the parameter was mangled during
subcircuit expansion before the kit's model was chosen. The run was
`signoff sim signoff/bhitti_line.toml supply --corner ff_n40C_1v89 --at fref_mhz=800`
with the bench of commit 9d4e32a. A run at 667 MHz on the same header and cells, whose
widened units stood for 33 and 94 units, got past the same point.

The cause is not traced yet. The earlier unit of commit d94277e, whose switch instance
was called `XSN`, was widened to 96 fingers at tt and ss without this error, while the
present unit calls it `XS`. The next step is a one-unit deck at ff with the switch
widened to 80 fingers, once under each instance name.
