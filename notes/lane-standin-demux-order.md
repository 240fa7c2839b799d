# Lane on stand-ins: stream 0 paired with the wrong period

- Symptom: the first stand-in lane (`python3 bench/lane.py --dev tt --standin all`) scored 13 to 21
  errors out of 152 bits at every interpolator code; all of them at word positions 0 and 4.
- Cause: in the demux stand-in, stream 0's 1:2 stage took its "even" bit on the falling edge of its
  divided clock and its "odd" bit on the rising edge, the other streams the other way round, so
  stream 0's pair was one 622 MHz period off from the other three.
- Fix: every stream captures its later bit and re-captures its earlier bit on the rising edge of its
  own divided clock, and its earlier bit on the falling edge (bench/standin/demux.sp). The same rule is
  in docs/interfaces.md for the transistor demux. After the fix the stand-in lane gave 0 errors of 152.
