# Guard-ring check

Every NMOS group of the comparator and of the switch array sits in a P+ substrate-tap ring on VSS, and every PMOS group in an N+ well-tap ring on VIN (the plan, section Guard rings and floorplan). The kit's DRC and LVS pass a layout whose ring is missing, so we check the rings ourselves. `make check-rings` builds every cell and runs `yanlay/ringcheck.py` on the rule file `checks/rings.toml`. The check reads the built GDS with KLayout's Python module and knows nothing of the generators, so it judges what Magic wrote and not what the library meant to draw.

## What a ring must be

The check finds every device of a listed cell as the overlap of diffusion and poly, and puts each one in the group whose window holds its centre. For each group it then asks for the following, in this order, and reports the first thing that fails.

| Item | Rule |
|---|---|
| devices | the window holds at least one device, and all of them are NMOS (gate under nsdm) for a ptap ring or PMOS (gate under psdm) for an ntap ring |
| tap | tap under psdm and outside every n-well (ptap), or tap under nsdm inside an n-well (ntap), merges into one polygon whose hole holds every device of the group |
| own ring | that hole holds no device of another group |
| well | for ntap, the n-well under the ring also holds every device of the group |
| spacing | no device diffusion touches the ring's tap or comes closer to it than 0.27 um (difftap.3 in the Periphery Rules of the SkyWater SKY130 PDK documentation) |
| licon | the licon cuts on the ring, each grown by 0.25 um, close into a loop around the group, so no stretch of more than 0.5 um goes without a cut |
| li and metal 1 | the li and the metal 1 on the ring each close into a loop around the group |
| mcon | the mcon cuts between that li and that metal 1, grown the same way, close into a loop |
| net | the ring, followed through tap, cuts, li and metal up to metal 5 (and for ntap through its n-well), reaches labels of one name only, the rule's net |

Magic spaces the cuts of a side 0.17 um apart for licon and 0.19 um for mcon, and leaves wider gaps where two sides of a ring meet. `$PYTHON_EXE studies/ring_check/cut_gaps.py` draws 80 rings of different sizes with yanlay.guardring, writes them with Magic and finds the widest gap as twice the least growth that joins the cuts into a loop. It gave 0.340 um for licon and 0.366 um for mcon. One missing licon cut in a side leaves 0.51 um, so the 0.5 um bound passes the rings that the library draws and fails a ring with a cut missing.

Every device of a listed cell has to be in exactly one window. A device in no window, or in two, fails the cell, so a cell that is redrawn with new coordinates fails the check until its windows in `checks/rings.toml` follow.

## Rule file

| Key | Meaning |
|---|---|
| `[[cell]]` name | the GDS cell to check |
| `[[cell]]` gds | its GDS, relative to the folder the check runs in |
| `[[cell.group]]` name | the group's name in the report |
| `[[cell.group]]` ring | `ptap` or `ntap` |
| `[[cell.group]]` net | the net that the ring must be on |
| `[[cell.group]]` window | `[x0, y0, x1, y1]` in um, a box that holds every device of the group |

## Report

The check prints one line for each group, such as `comparator pair: PASS ptap ring on VSS at (-0.930, 31.850) to (25.390, 41.000) um around 10 devices`, and a FAIL line gives the reason and the place in um. Where a ring is open, the place is the largest part missing from the box that the ring's pieces span, so for a ring with one side gone it is the mouth of what is left. A missing, empty or unreadable GDS, a cell not in the GDS, a ring layer other than ptap or ntap, or a rule file that can't be read fails with its own line. The check exits with 1 on any failing line and with 2 on a rule file that can't be read.

## Results

`make check-rings` on the comparator as built from this tree passes all five rings.

| Group | Ring | Net | Ring outline (um) | Devices |
|---|---|---|---|---|
| logic_p | ntap | VIN | (4.205, 0.180) to (17.110, 6.500) | 8 |
| logic_n | ptap | VSS | (0.235, 7.880) to (10.670, 14.240) | 9 |
| core_p | ntap | VIN | (4.205, 15.620) to (20.755, 22.820) | 12 |
| core_n | ptap | VSS | (0.235, 24.200) to (24.725, 30.650) | 20 |
| pair | ptap | VSS | (-0.930, 31.850) to (25.390, 41.000) | 10 |

The 59 devices are the comparator's 59 fingers, dummies included. The fault missing_guard_ring draws the pair without its ring, and the check then prints `comparator pair: FAIL no ptap ring around the 10 devices`, which is the line that its [[fault]] entry in signoff/ldo.toml waits for.

## Tests

`tests/test_ringcheck.py` draws its cases with the library, writes them to GDS with Magic in one run, and runs the check on each. The geometry of every case is known from how it was drawn, so the distances and places that the check prints are compared with it.

| Case | Expected |
|---|---|
| closed ptap ring around NMOS, closed ntap ring around PMOS | pass |
| a 0.17 um slot through one side, one side missing | open, at the slot or at the mouth |
| a slot in metal 1 and its mcon, a side without mcon, a ring without licon | that layer open or missing |
| licon cuts 0.500 and 0.505 um apart | pass, and open between those two cuts |
| N+ ring around NMOS, PMOS under a ptap rule, PMOS with its n-well cut away | wrong ring type, wrong device type, not in the ring's well |
| ring 0.270 and 0.265 um from the device, ring touching it | pass, 0.265 um under 0.270 um, touching |
| two devices 0.250 and 0.260 um from the ring, in both orders | the one at 0.250 um is named |
| two groups with only the second unringed, in both orders | the unringed group is named, the other passes |
| one ring around two groups, a device outside every window, overlapping windows, an empty window, a cell with no device | fail |
| ring labelled VIN under a VSS rule, unlabelled ring, ring labelled both VIN and VSS | wrong net, no label, two nets |
| missing, empty, garbled or cut-short GDS, a cell not in the GDS, an unknown ring layer, rule files that are missing, broken or incomplete | fail |
| the comparator as built, and with the missing_guard_ring patch | pass, and the pair fails while the other four pass |

## Limits of the check

The place of a gap assumes a rectangular ring, and a ring of another shape gets the box of its pieces instead. The check does not measure the ring's resistance, its width, its contacts' count beyond the 0.5 um bound, or the n-well's enclosure of the tap, which the kit's DRC covers. A net is known only by its labels, so a ring that reaches its supply only through a cell above this one fails here as unlabelled.
