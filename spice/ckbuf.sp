* ckbuf - CML receivers for the quadrature 622.08 MHz clocks (I and Q), one stage each.
* Inputs: from the bench through 50 ohm, 200 to 800 mVppd, common mode 0.8 V, high impedance here.
* Outputs: CML to both pi slices (each slice loads every output with four mixer input devices).
* Supply current: 2 x 1.0 mA tails + 50 uA reference = 2.05 mA.
* iref: 50 uA flows into the pin from bias.out3; terminated in the diode XMD, mirrored x20 to each tail.
.subckt ckbuf ckip ckin ckqp ckqn i_p i_n q_p q_n vdd vss iref
* reference diode: w/l = 4u/0.4u, ~0.1 V of overdrive, so the 1 mA tails stay saturated with the tail
* node at ~0.22 V (input common mode 0.8 V minus the pair's Vgs)
XMD iref iref vss vss sg13_lv_nmos w=4u l=0.4u ng=2 ad=1.36p as=1.36p pd=9.36u ps=9.36u
* I receiver: 1 mA tail (x20 of the diode); pair 20u/0.13u: low Vgs at 0.5 mA keeps the tail node up,
* and it steers most of the 1 mA with 200 mVppd at the input
XMTI ti iref vss vss sg13_lv_nmos w=80u l=0.4u ng=40 ad=27.2p as=27.2p pd=187.2u ps=187.2u
XM1I i_n ckip ti vss sg13_lv_nmos w=20u l=0.13u ng=10 ad=6.8p as=6.8p pd=46.8u ps=46.8u
XM2I i_p ckin ti vss sg13_lv_nmos w=20u l=0.13u ng=10 ad=6.8p as=6.8p pd=46.8u ps=46.8u
* 400 ohm loads (rppd 1u x 1.28u): 0.4 V single-ended swing at full steering, output common mode ~1.0 V
* so that the pi mixer pairs below keep headroom for two switch levels and the unit current sources
XRLIP vdd i_p vss rppd w=1u l=1.28u b=0
XRLIN vdd i_n vss rppd w=1u l=1.28u b=0
* Q receiver: the same
XMTQ tq iref vss vss sg13_lv_nmos w=80u l=0.4u ng=40 ad=27.2p as=27.2p pd=187.2u ps=187.2u
XM1Q q_n ckqp tq vss sg13_lv_nmos w=20u l=0.13u ng=10 ad=6.8p as=6.8p pd=46.8u ps=46.8u
XM2Q q_p ckqn tq vss sg13_lv_nmos w=20u l=0.13u ng=10 ad=6.8p as=6.8p pd=46.8u ps=46.8u
XRLQP vdd q_p vss rppd w=1u l=1.28u b=0
XRLQN vdd q_n vss rppd w=1u l=1.28u b=0
.ends ckbuf
