# tia: layout (Magic Tcl, extracted)

The TIA of spice/tia.sp drawn by one Magic Tcl script, layout/tia.tcl, from the kit's device generators
(IHP SG13G2, Magic 8.3.629): `make tia-gds` writes build/gds/tia.gds (not committed). signoff/tia.toml
(kind analog) checks it: the kit's KLayout DRC deck, LVS against spice/tia.sp, a capacitance-only
extraction, the layout fault, and row tia_bw_drawn on the extracted netlist at tt, ss and ff.
docs/tia_layout.png is generated from build/gds/tia.gds by tools/layout_png.py.

![layout](../tia_layout.png)

## Floorplan

Rows from the bottom (each device in its own guard ring; the script's device table names each
device's row, place and sizes):

| row | devices | why there |
|---|---|---|
| 1 | XCi (73 um square, 8 pF), XCq (20 um), XCbf (36 um), XRbf (96 um as two 48 um pieces), XRlp (77 um as two 38.5 um pieces) | the big capacitors and the long slow resistors to the side, away from the signal path |
| 2 | slow-loop OTA, bias mirrors, reach DAC (units, switches, diodes XNf, XNd), DAC tails XNt1/XNu1/XNt2/XNu2, the feedback pairs' reference and dummy halves (XMr1, XMd1b, XMr2, XMd2b), replica XM6, XR6 | the DAC's diodes beside their tails; the tails under the signal halves of their pairs |
| 3 | XNot (0.5 um x 160 um, the OTA's tail) | a single 160 um finger sets the layout's width |
| 4 | XMsf (780 um, 130 fingers, own n-well tied to ns), XRsf, XM2, XRD2, XRB, XMsk, XM1, XRL1, XMd1a, XMf1, XM3, XR3, XMf2, XMd2a, XM4, XR4, XM5, XR5 | the signal path left to right; each feedback pair's signal half beside the stage whose node it drives, so na, nb, nc and outp each stay on one track |

Wiring: each terminal is taken by a Metal2 stub to a horizontal Metal3 track of its net in the channel
above its row (drains, gates, a resistor's first end, a MIM top plate through TopMetal1) or below it
(sources, guard rings, a resistor's second end, a MIM bottom plate on Metal5); a net with tracks in
more than one channel half gets one vertical Metal4 connector. Devices hang from their row's top, so
drains and gates (the signal nodes) have short stubs, and each gate's stub rises in the gap beside
its device, not between its drain stubs (gate-drain coupling is Miller capacitance in the gain
stages). Diffusion strips carry no Metal2 of their own: a via at the strip's end takes the stub. Ports
(in outp vdd vss iref reach2 reach1 reach0) are labelled on their Metal3 tracks. One substrate
ground: every p-tap ring is on vss. The DAC's diodes and tails are drawn with unshared fingers, each
with its drain on its right-hand strip, which Magic's extraction names the drain (the benches find the
diodes by drain = gate and sum the tails' drain currents; notes/layout-dac-tail-drain-side.md).
Magic writes rppd without EXTBlock (111/0); the script adds it (notes/layout-rppd-extblock.md).

## What was run, and the figures

All from /work/main at commit 915aa26 (layout/tia.tcl) with spice/tia.sp of commit 32bb70b (its final
sizes), on 2026-12-20, on a machine shared with other simulations.

| what | command | result |
|---|---|---|
| layout | `make tia-gds` | 55 device cells (53 devices; XRbf and XRlp in two series pieces each), 57 tracks, 20 connectors; 3.3 s wall, 3.2 s CPU |
| DRC | `signoff run signoff/tia.toml -j 2` (the kit's KLayout deck) | 0 errors (antenna and density rules are not run there) |
| LVS | same run (Magic extraction, netgen) | match with spice/tia.sp (parallel fingers and series pieces merged) |
| extraction | same run, parasitics "c" | tia.wiring_fF = 889.0 fF (all nets; capacitance only, no wire resistance) |
| area | same run | tia.area_um2 = 25448 um2 (185.3 x 137.4 um) |
| layout fault | same run, [[fault]] tia_layout_gate_via (tests/faults/tia_layout_gate_via.patch, build `make tia-gds`) | caught by lvs ("69 nets in the layout, 29 in the schematic; in the layout, port in lacks 1 sg13_lv_pmos gate; ...") |
| whole run | same run | SIGNOFF PASS; 14 min 8 s wall, 21 min 5 s CPU (user) |

In signoff/tia.toml only the TIA is a cell: the bench's other blocks (pad, S2D, LA, bias, clock path,
samplers, demux) are its fixture, read from their schematics in every simulation's header ([spice]
include), since kind analog counts a row whose bench holds a cell without layout as met on the
schematic only. They are judged in signoff/rx.toml.

Row tia_bw_drawn (at least 1.75 GHz; bench tia_ac: block simulations, the model fitted to them,
training, then the .ac of photodiode, pad, extracted TIA, S2D and LA at the long-reach code found),
from that run, extracted layout:

| corner | code found | bandwidth | transimpedance | Zin at 1.5 GHz | TIA supply |
|---|---|---|---|---|---|
| tt | 2 | 3.9905 GHz | 66.30 dBOhm | 23.2 ohm | 7.04 mA |
| ss | 0 | 2.0331 GHz | 69.41 dBOhm | 32.3 ohm | 5.66 mA |
| ff | 0 | 3.6444 GHz | 71.41 dBOhm | 18.2 ohm | 8.65 mA |

The code that training finds moves the figure, and it moved between runs (an earlier whole run, on
the layout of step 7 below, found code 3 at ss: 3.2720 GHz; code 1 at tt: 3.5155 GHz). Code 0 gives
the lowest bandwidth, which binds at ss. Against the schematic at the same code: `signoff sim
signoff/tia.toml tia_ac --corner ss --samples 0 --schematic` (design-time, spice/tia.sp of 32bb70b,
code 0 found) gave 2.3918 GHz; the extracted layout 2.0331 GHz. Bench tia_ac's ss .ac deck at code 0,
rerun on this extraction with every extracted wiring capacitor removed, gives 2.266 GHz (the rest is
the extracted junctions and device sizes).
Not run: the row at the crossed corners, mismatch samples, wire resistance ("rc").

## The slice's benches on the extracted TIA: fingers merged

signoff/rx.toml simulates the drawn TIA in every bench (its `layout` key), from the netlist that
`make tia-gds` writes after `signoff extract`: Magic's, with the fingers of each transistor merged into
one multi-finger device by tools/merge_fingers.py (40 PSP instances instead of 284, every wiring
capacitor as extracted; notes/tia-extracted-cost.md). Magic's single-finger netlist made the
front-end block simulations about five times dearer (clean-clone CI of 2026-12-20, 17:09 UTC start).
The two netlists give the same transimpedance but not the same bandwidth: bench tia_ac's ss deck at
code 0, run twice in one folder with only the TIA's netlist swapped (design-time, 2026-12-20), gave
69.41 dBOhm and 2.442 GHz merged against 69.41 dBOhm and 2.033 GHz with Magic's fingers. The kit's
PSP model gives each instance its own gate-edge terms: one 28u/0.13u NMOS at ss has Cgg 21.4 fF as a
14-finger device and 31.7 fF as 14 single-finger devices (the same deck). The drawn TIA's own row
above stays on Magic's single-finger netlist, the more pessimistic of the two; the slice's rows
(tia_gain, tia_bw, the lane, every block simulation) run the merged one. Figures of the slice's
benches are in the README, named by run.

## Where the wiring capacitance sits, and what it costs (design-time, ss, code 0)

Extracted capacitance on the signal nodes (fF, with its largest partners; the netlist of the run above):

| net | total | largest couplings |
|---|---|---|
| in | 93.7 | ns 47.1 (the follower's gate to its own source strips), vss 25.0, na 13.1 |
| na | 33.8 | in 13.1 (XM1's drain and source strips), vss 11.0, vq 3.5 |
| ns | 179.8 | vss 130.7 (the follower's 130 fingers: source and drain strips side by side), in 47.1 |
| ng1 | 23.1 | vss 14.5, in 4.5 |
| nb | 21.0 | vss 11.3, nc 3.5, outp 1.6 |
| nc | 14.8 | vss 6.4, nb 3.5, vq 2.9 |
| outp | 14.6 | vss 9.5, nb 1.6, nc 1.1 |

Removing one net pair's extracted coupling from the netlist and rerunning the deck shows that gate to
drain coupling of the gain stages (Miller capacitance) cost the most: on the layout of step 5 below,
nb-nc (7.1 fF) alone took 0.25 GHz. The row was missed at ss until the layout was changed for it, step
by step ("bench": `signoff sim signoff/tia.toml tia_ac --corner ss --samples 0`, code 0 found each
time; "deck": the bench's ss .ac deck at code 0 rerun on the new extraction):

| step | layout | bandwidth at ss, code 0 |
|---|---|---|
| 1 | first clean layout of the second cut: feedback pairs in a row of their own, 16 um pairs, Metal2 on every diffusion strip | 1.5617 GHz (bench) |
| 2 | 8 um pairs (spice/tia.sp of 15:45); diffusion strips without Metal2, a via at the strip's end takes the stub | 1.4165 GHz (bench) |
| 3 | feedback row aligned over the gain stages; main row reordered so XM1 sits between XM2 and XM3 | 1.657 GHz (deck) |
| 4 | XRlp (8 pieces) beside XR5 | 1.698 GHz (deck) |
| 5 | the pairs' signal halves beside the stages they drive, their other halves and the tails in the bias row | 1.8374 GHz (bench) |
| 6 | devices hang from their row's top: short drain and gate stubs | 1.988 GHz (deck) |
| 7 | each gate's stub rises beside its device, not between its drain stubs | 2.035 GHz (deck) |
| 8 | XRlp back in the capacitor row, two pieces (outp 14.6 fF instead of 9.2; 10 % less area): this layout | 2.033 GHz (deck) |

Track pitch (0.6, 0.8 or 1.0 um) moved the figure by less than 0.01 GHz and stays at 0.6 um.

## Design failures met while drawing (notes/)

layout-rppd-extblock, layout-tcl-integer-division, layout-single-finger-gate-stub,
layout-one-gate-bar-psd, layout-metal1-min-area, layout-dac-tail-drain-side, layout-identical-use.
