# Logic: a stand-in eye with random samples outside it gave the detector a dead zone

- Symptom: on the unit bench's first stand-in link (tb/unit/standin_link.sv: every sample outside an
  ideal eye of width W read a random bit), the CDR took up to 866 words to lock at 0 ppm with W = 0.6 UI,
  and with W = 0.3 UI it locked and then drifted out of the eye: 271 to 378 errored words in the 512
  after lock, in every 0 ppm case (tb_lock, Icarus, +eye=0.3).
- Cause: the stand-in, not the logic. A random read anywhere in the crossing zone makes up and down
  votes equally likely wherever the edge sampler sits in that zone, so the bang-bang detector has no
  gain across the whole (1 - W) of the UI and the phase random-walks there. In a real eye the crossings
  are spread over that zone and a sample reads the bit on its side of the crossing, so the vote's
  mean changes smoothly with the phase.
- Fix: the stand-in places each crossing at a fixed pseudo-random point, uniform over (1 - W) around the
  bit boundary (a hash of the bit index, so the data and edge samplers see the same crossing), and a
  sample reads the bit on its side. With that, every case locks: worst 128 words (W = 0.5 UI) and
  176 words (W = 0.3 UI) over 16 start phases x (-200, 0, +200 ppm), no errored word after lock
  (`python3 tb/unit/run.py lock`, Verilator; Icarus gives the same figures).
