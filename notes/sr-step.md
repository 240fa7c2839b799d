# frontend_sr: the transient step, chosen against a 5 ps run

Bench frontend_sr runs eight transients a corner (one a reach code, 159 bits each). Its TMAX is 10 ps,
the block data's front-end step (bench/blocks_sim.py TMAX_FE). Checked against the same bench with
TMAX 5 ps at tt (design-time: `signoff sim runs/frontend_sr/sr.toml frontend_sr --corner tt` and
`... frontend_sr_5ps --corner tt`, a configuration in the run folder that adds `--tmax 5e-12`,
2026-12-20; the TIA extracted from its layout with merged fingers, the other blocks schematic):

| figure | TMAX 10 ps | TMAX 5 ps |
|---|---|---|
| eye_ui at the code found (1) | 0.969 | 0.953 |
| eye_mvppd there | 913.5 | 913.4 |
| pwd_ui there | 0.0655 | 0.0656 |
| pwd_ui_c0 .. c7, largest difference | | 0.0001 |
| eye_mvppd_c0 .. c7, largest difference | | 0.2 mV |
| eye_ui_c0 .. c7, largest difference | | 0.016 (one step of the eye's UI/64 grid) |
| model_eye_error_pct | 3.65 | 3.67 |
| CPU s of the eight transients and their measures | 70.1 | 163.4 |

The eye width moves by one grid step at codes 1 and 3: at the edge of the eye the opening passes
through zero within a step of the grid, and a 0.1 mV change tips it. The PWD, measured at interpolated
zero crossings, moves by 0.0001 UI. 10 ps is kept.

The two runs' training gave reach 1 both times but pie/pid 57/1 and 58/2: the first run used
build/model/Vtb_rx, the second a copy of the model built from the work tree at the time
(MODEL_BINARY); the front end's figures do not depend on the phase codes.
