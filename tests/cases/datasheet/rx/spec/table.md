| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| PRBS7 errors, long reach at 20 uApp, with the codes the logic found on the model (transistors) | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| Slice power at typical, clock buffers included (transistors) | at most 65 | 30.51 | mW | tt | 30.51 | 30.51 | met on the schematic |
| Short reach, TIA and limiter at 400 uApp: eye width at the limiter output (transistors) | at least 0.6 |  | UI |  |  |  | not measured |
| Estimated sensitivity at BER 1e-12, long reach, .noise input noise and 0.02 UIrms random jitter (model estimate) | at most 30 | 18.87 | uApp | ss | 15.73 | 18.87 | met on the schematic |
| Stretch: estimated sensitivity at BER 1e-12 (model estimate) | at most 20 | 18.87 | uApp | ss | 15.73 | 18.87 | met on the schematic (stretch) |
| Stretch: PRBS7 errors at 800 uApp, short reach (transistors) | at most 0 |  |  |  |  |  | not measured (stretch) |
| Interpolator: sigma of the data slice's ph0 -> ph90 spacing at code 8 over five fixed-seed mismatch samples (transistors; the project's own row [L5]) | at most 5 | 9.6383 | ps | tt, sigma of 5 samples | 9.6383 | 9.6383 | missed on the schematic |
