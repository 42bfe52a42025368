# Net capacitance against the kit's coefficients

netcaps adds up every capacitor that touches a net in an extracted netlist. To see that its figure is the one the kit means, we draw metal1 shapes whose capacitance we can work out from the kit's own coefficients, extract them the way sign-off does, and compare.

## Shapes

wire.py draws one cell with three metal1 rectangles and nothing else. Each carries its own label, and they sit 60 um apart, far past the 8 um side halo of the extraction, so each shape only sees the substrate. The script writes the cell with yanlay.magic.Layout and yanlay.build.run_magic. It then runs Magic on the GDS with the same commands as signoff's extraction script (read the GDS, `extract all`, `ext2spice` with `cthresh 0`) and reads the netlist with netcaps.

| Net | Width | Length | Area | Perimeter |
|---|---|---|---|---|
| LONG | 1 um | 100 um | 100 um2 | 202 um |
| SQUARE | 20 um | 20 um | 400 um2 | 80 um |
| THIN | 0.14 um | 200 um | 28 um2 | 400.28 um |

The square is mostly area and the thin wire almost all perimeter, so between them they test both coefficients.

## Calculation from the coefficients

The extract section of the sky130A Magic technology file gives metal1 over the substrate, in the default style `ngspice()`, an area capacitance of 25.78 aF/um2 and a perimeter capacitance of 40.57 aF/um. Signoff's extraction script picks no other style, so these are the figures its netlists carry at every corner. An isolated shape then has C = 25.78 A + 40.57 P in aF.

| Net | Area part | Perimeter part | Calculated | netcaps | Ratio |
|---|---|---|---|---|---|
| LONG | 2.578 fF | 8.195 fF | 10.773 fF | 10.773 fF | 1.000 |
| SQUARE | 10.312 fF | 3.246 fF | 13.558 fF | 13.558 fF | 1.000 |
| THIN | 0.722 fF | 16.239 fF | 16.961 fF | 16.961 fF | 1.000 |

Magic wrote the three capacitors to VSUBS as 10.7731f, 13.5576f and 16.9612f, and netcaps reads them back to the digit.

## Result

The figures agree to within a thousandth on all three shapes. The check is much tighter than a factor of 2. If the area coefficient were taken twice, SQUARE would read 76 % high, and a doubled perimeter term would put THIN 96 % high. A misread suffix moves a figure by a factor of 1000. The script exits 1 if any shape is more than 5 % away from its calculated figure.

The run behind these tables is `python3 studies/net_caps/wire.py` from the project's root at commit 10dec9e, with Magic 8.3.629 and the sky130A kit under /opt/pdk. It works in build/studies/net_caps.
