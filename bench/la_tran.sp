* la transient bench (design-time deck): 2.48832 Gb/s PRBS7 differential input at 20 mVppd and at
* 300 mVppd (overload), each side through 50 ohm; output swing and eye opening at the sampler load.
*   python3 tools/ngrun.py --corner tt --dir runs/la bench/la_tran.sp      (also ss, ff)
* The input is a unit PWL u(t) = +-1 with 100 ps linear edges (60 ps 20-80 %), 2 x 127 bits of PRBS7
* (x^7 + x^6 + 1, seed 1111111), from t0 = 1 ns; the eye is scanned on the second period.
* The PWL points and the bit list below are generated, by this Python (kept here as their generator):
*   UI = 1/2.48832e9; s = [1]*7; bits = []
*   for i in range(127): bits.append(s[6]); s = [s[6] ^ s[5]] + s[:6]
*   t0, r, prev = 1e-9, 100e-12, 0.0; pts = [(0, 0.0), (t0 - r/2, 0.0)]
*   for n, b in enumerate(bits * 2):
*       v = 1.0 if b else -1.0
*       if v != prev:
*           if pts[-1][0] < t0 + n*UI - r/2: pts.append((t0 + n*UI - r/2, prev))
*           pts.append((t0 + n*UI + r/2, v))
*       prev = v
*   pts.append((t0 + 254*UI + 1e-9, prev))    # printed as "t[ps] v" pairs, 100 characters a line
.include header.spice
.include /work/main/spice/la.sp
.param vcm=0.9 amp=0.02
vsup vdd 0 {vdd}
vgnd vss 0 0
iref 0 nref 50u                       $ 50 uA into the iref pin (bias block)
vrefm nref iref 0
vu u 0 pwl (
+ 0.0p 0 950.0p 0 1050.0p 1 3763.1p 1 3863.1p -1 6174.4p -1 6274.4p 1 6576.3p 1 6676.3p -1
+ 8585.7p -1 8685.7p 1 9389.4p 1 9489.4p -1 10996.9p -1 11096.9p 1 11398.8p 1 11498.8p -1
+ 11800.7p -1 11900.7p 1 12202.6p 1 12302.6p -1 13408.2p -1 13508.2p 1 15015.7p 1 15115.7p -1
+ 15819.5p -1 15919.5p 1 16221.3p 1 16321.3p -1 17427.0p -1 17527.0p 1 17828.9p 1 17928.9p -1
+ 18230.7p -1 18330.7p 1 19034.5p 1 19134.5p -1 19838.2p -1 19938.2p 1 21043.9p 1 21143.9p -1
+ 21445.8p -1 21545.8p 1 21847.6p 1 21947.6p -1 22249.5p -1 22349.5p 1 22651.4p 1 22751.4p -1
+ 23455.1p -1 23555.1p 1 25464.5p 1 25564.5p -1 25866.4p -1 25966.4p 1 26268.3p 1 26368.3p -1
+ 27875.8p -1 27975.8p 1 29081.4p 1 29181.4p -1 30287.1p -1 30387.1p 1 30688.9p 1 30788.9p -1
+ 31492.7p -1 31592.7p 1 31894.6p 1 31994.6p -1 32698.3p -1 32798.3p 1 33502.1p 1 33602.1p -1
+ 33904.0p -1 34004.0p 1 34707.7p 1 34807.7p -1 35109.6p -1 35209.6p 1 35511.5p 1 35611.5p -1
+ 35913.3p -1 36013.3p 1 36717.1p 1 36817.1p -1 37119.0p -1 37219.0p 1 38726.5p 1 38826.5p -1
+ 39128.4p -1 39228.4p 1 39932.1p 1 40032.1p -1 41137.8p -1 41237.8p 1 41941.5p 1 42041.5p -1
+ 42343.4p -1 42443.4p 1 42745.3p 1 42845.3p -1 43549.0p -1 43649.0p 1 43950.9p 1 44050.9p -1
+ 44352.8p -1 44452.8p 1 45558.4p 1 45658.4p -1 45960.3p -1 46060.3p 1 47165.9p 1 47265.9p -1
+ 47969.7p -1 48069.7p 1 48773.4p 1 48873.4p -1 49577.2p -1 49677.2p 1 49979.1p 1 50079.1p -1
+ 50380.9p -1 50480.9p 1 50782.8p 1 50882.8p -1 51184.7p -1 51284.7p 1 51586.6p 1 51686.6p -1
+ 51988.5p -1 52088.5p 1 54801.6p 1 54901.6p -1 57212.9p -1 57312.9p 1 57614.7p 1 57714.7p -1
+ 59624.1p -1 59724.1p 1 60427.9p 1 60527.9p -1 62035.4p -1 62135.4p 1 62437.3p 1 62537.3p -1
+ 62839.1p -1 62939.1p 1 63241.0p 1 63341.0p -1 64446.7p -1 64546.7p 1 66054.2p 1 66154.2p -1
+ 66857.9p -1 66957.9p 1 67259.8p 1 67359.8p -1 68465.4p -1 68565.4p 1 68867.3p 1 68967.3p -1
+ 69269.2p -1 69369.2p 1 70072.9p 1 70172.9p -1 70876.7p -1 70976.7p 1 72082.3p 1 72182.3p -1
+ 72484.2p -1 72584.2p 1 72886.1p 1 72986.1p -1 73288.0p -1 73388.0p 1 73689.8p 1 73789.8p -1
+ 74493.6p -1 74593.6p 1 76503.0p 1 76603.0p -1 76904.9p -1 77004.9p 1 77306.7p 1 77406.7p -1
+ 78914.2p -1 79014.2p 1 80119.9p 1 80219.9p -1 81325.5p -1 81425.5p 1 81727.4p 1 81827.4p -1
+ 82531.1p -1 82631.1p 1 82933.0p 1 83033.0p -1 83736.8p -1 83836.8p 1 84540.5p 1 84640.5p -1
+ 84942.4p -1 85042.4p 1 85746.2p 1 85846.2p -1 86148.0p -1 86248.0p 1 86549.9p 1 86649.9p -1
+ 86951.8p -1 87051.8p 1 87755.6p 1 87855.6p -1 88157.4p -1 88257.4p 1 89764.9p 1 89864.9p -1
+ 90166.8p -1 90266.8p 1 90970.6p 1 91070.6p -1 92176.2p -1 92276.2p 1 92980.0p 1 93080.0p -1
+ 93381.8p -1 93481.8p 1 93783.7p 1 93883.7p -1 94587.5p -1 94687.5p 1 94989.4p 1 95089.4p -1
+ 95391.2p -1 95491.2p 1 96596.9p 1 96696.9p -1 96998.7p -1 97098.7p 1 98204.4p 1 98304.4p -1
+ 99008.1p -1 99108.1p 1 99811.9p 1 99911.9p -1 100615.6p -1 100715.6p 1 101017.5p 1 101117.5p -1
+ 101419.4p -1 101519.4p 1 101821.3p 1 101921.3p -1 102223.1p -1 102323.1p 1 102625.0p 1
+ 102725.0p -1 104076.9p -1
+ )
vcmsrc cm 0 {vcm}
ep sp cm u 0 {amp/2}
en sn cm u 0 {-amp/2}
rsp sp inp 50                         $ source resistance, each side
rsn sn inn 50
XLA inp inn outp outn vdd vss iref la
cs_p outp 0 40f                       $ 8 StrongARM inputs x 5 fF
cs_n outn 0 40f
cw_p outp 0 30f                       $ estimated wire load, as in rx_slice (~150 um a side)
cw_n outn 0 30f
.option noinit
.control
set ui = 401.878e-12
compose bits values 1 1 1 1 1 1 1 0 0 0 0 0 0 1 0 0 0 0 0 1 1 0 0 0 0 1 0 1 0 0 0 1 1 1 1 0 0 1 0 0 0 1 0 1 1 0 0 1 1 1 0 1 0 1 0 0 1 1 1 1 1 0 1 0 0 0 0 1 1 1 0 0 0 1 0 0 1 0 0 1 1 0 1 1 0 1 0 1 1 0 1 1 1 1 0 1 1 0 0 0 1 1 0 1 0 0 1 0 1 1 1 0 1 1 1 0 0 1 1 0 0 1 0 1 0 1 0
foreach a 0.02 0.3
  alterparam amp = $a
  reset
  tran 2p 104.2n 0 2p
  let idd_ma = -mean(i(vsup))*1e3
  set idd_ma = $&idd_ma
  linearize v(outp) v(outn) v(inp) v(inn)
  let vd = v(outp)-v(outn)
  let vcm_out = mean((v(outp)+v(outn))/2)
  let vcm_in = mean((v(inp)+v(inn))/2)
  let ts = 1e-9 + 127*$ui
  meas tran vd_max max vd from=$&ts to=103e-9
  meas tran vd_min min vd from=$&ts to=103e-9
  let swing_mvppd = (vd_max - vd_min)*1e3
  * eye scan: phase p over 0..2 UI after each bit's start, step 10 ps; bit n of the second period is
  * sampled at ts + n UI + p; height(p) = min over ones - max over zeros (differential)
  let best = -10
  let bestp = 0
  let nopen = 0
  let n150 = 0
  let p = 0
  while p < 2*$ui
    let lo1 = 10
    let hi0 = -10
    let n = 0
    while n < 125
      let idx = floor((ts + n*$ui + p)/2e-12 + 0.5)
      let s = vd[idx]
      if bits[n] > 0.5
        if s < lo1
          let lo1 = s
        end
      else
        if s > hi0
          let hi0 = s
        end
      end
      let n = n + 1
    end
    let h = lo1 - hi0
    if h > best
      let best = h
      let bestp = p
    end
    if h > 0
      let nopen = nopen + 1
    end
    if h > 0.15
      let n150 = n150 + 1
    end
    let p = p + 10e-12
  end
  let eye_mvppd = best*1e3
  let eye_phase_ps = bestp*1e12
  let eye_ui_open = nopen*10e-12/$ui
  let eye_ui_150 = n150*10e-12/$ui
  echo amp_vppd = $a
  echo idd_ma = $idd_ma
  print vcm_in vcm_out swing_mvppd eye_mvppd eye_phase_ps eye_ui_open eye_ui_150
end
.endc
.end
