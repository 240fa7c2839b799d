* bias - mirrors the bench's 50 uA reference to every block's iref pin (anser-rx)
* iref: 50 uA flows in from the bench. out0..out5 each source 50 uA into one block's own
* diode-connected NMOS: out0 tia, out1 s2d, out2 la, out3 ckbuf, out4 pi (data), out5 pi (edge).
* Long channels for matching (sigma(Vt) ~ 1/sqrt(WL)) and output resistance; no ideal source inside.
.subckt bias iref out0 out1 out2 out3 out4 out5 vdd vss
* NMOS input diode: W/L 8u/1u gives Vgs ~0.55 V at 50 uA, headroom for the bench's source
XMN0 iref iref vss vss sg13_lv_nmos w=8u l=1u ng=2 ad=1.36p as=2.72p pd=8.68u ps=17.36u
* NMOS mirror 1:1 feeding the PMOS diode
XMN1 pd iref vss vss sg13_lv_nmos w=8u l=1u ng=2 ad=1.36p as=2.72p pd=8.68u ps=17.36u
* PMOS diode: W/L 16u/1u (mobility ~1/2 of the NMOS), Vsg ~0.55 V at 50 uA
XMP0 pd pd vdd vdd sg13_lv_pmos w=16u l=1u ng=4 ad=2.72p as=4.08p pd=17.36u ps=26.04u
* PMOS outputs 1:1, one per block; >= 0.5 V compliance below vdd
XMP1 out0 pd vdd vdd sg13_lv_pmos w=16u l=1u ng=4 ad=2.72p as=4.08p pd=17.36u ps=26.04u
XMP2 out1 pd vdd vdd sg13_lv_pmos w=16u l=1u ng=4 ad=2.72p as=4.08p pd=17.36u ps=26.04u
XMP3 out2 pd vdd vdd sg13_lv_pmos w=16u l=1u ng=4 ad=2.72p as=4.08p pd=17.36u ps=26.04u
XMP4 out3 pd vdd vdd sg13_lv_pmos w=16u l=1u ng=4 ad=2.72p as=4.08p pd=17.36u ps=26.04u
XMP5 out4 pd vdd vdd sg13_lv_pmos w=16u l=1u ng=4 ad=2.72p as=4.08p pd=17.36u ps=26.04u
XMP6 out5 pd vdd vdd sg13_lv_pmos w=16u l=1u ng=4 ad=2.72p as=4.08p pd=17.36u ps=26.04u
* Decoupling of the PMOS gate line against supply noise from the CML blocks: 0.5 pF cap_cmim
XC0 vdd pd cap_cmim w=18u l=18u
.ends bias
