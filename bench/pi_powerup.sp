* pi_powerup - power-up from the worst register states [second review of the plan, case 4] (design deck, tt)
* Run: python3 tools/ngrun.py --corner tt --dir runs/pi/powerup bench/pi_powerup.sp
* Two slices, one ckbuf, bias; the pins carry gray(37) = 110111 to both.
*  xa: all 31 flip-flops (divider, synchroniser, line registers) held at vdd/2 on every storage node
*      in the operating point (m1 m2 m3 s1 q qb): every steering pair is half on, so the sign pairs
*      cancel and the mixers start with no output at all - the state closest to a dead slice. (The
*      dummy flip-flop on the ph90/ph270 taps, pi_core's XDUM, drives nothing and starts from the op.)
*  xb: line registers in an illegal, non-thermometer state (t = 1010...10, both signs negative),
*      synchroniser holding gray(5), divider at vdd/2.
* The .ic lines below were written out by a one-line loop over the flip-flop names of spice/pi.sp; a
* flip-flop's q and qb are its ports, so they are set on the slice's nets they drive (r5, g5, tb0, t0, si, ...).
* Shows: ph0 of both slices toggles from the first periods, and both load code 37 (their ph0 edges
* coincide at the end, at code 37's phase in bench pi).
.include header.spice
.include /work/main/spice/bias.sp
.include /work/main/spice/ckbuf.sp
.include /work/main/spice/pi.sp
.param T=1607.5p tr=100p a=0.1
vdd vdd 0 {vdd}
iref vdd ib 50u
xbias ib b0 b1 b2 b3 b4 b5 vdd 0 bias
vip sip 0 pulse({0.8-a} {0.8+a} 0 {tr} {tr} {T/2-tr} {T})
vin sin 0 pulse({0.8+a} {0.8-a} 0 {tr} {tr} {T/2-tr} {T})
vqp sqp 0 pulse({0.8-a} {0.8+a} {T/4} {tr} {tr} {T/2-tr} {T})
vqn sqn 0 pulse({0.8+a} {0.8-a} {T/4} {tr} {tr} {T/2-tr} {T})
rip sip ckip 50
rin sin ckin 50
rqp sqp ckqp 50
rqn sqn ckqn 50
xck ckip ckin ckqp ckqn i_p i_n q_p q_n vdd 0 b3 ckbuf
* estimated wire load, ckbuf to both slices
cw1 i_p 0 30f
cw2 i_n 0 30f
cw3 q_p 0 30f
cw4 q_n 0 30f
* gray(37) = 110111
vc5 c5 0 {vdd}
vc4 c4 0 {vdd}
vc3 c3 0 0
vc2 c2 0 {vdd}
vc1 c1 0 {vdd}
vc0 c0 0 {vdd}
xa i_p i_n q_p q_n c5 c4 c3 c2 c1 c0 aph0 aph90 aph180 aph270 vdd 0 b4 pi
xb i_p i_n q_p q_n c5 c4 c3 c2 c1 c0 bph0 bph90 bph180 bph270 vdd 0 b5 pi
* sampler clock 10 fF + demux flops 10 fF + estimated wire load 20 fF on every output
ca0 aph0 0 40f
ca1 aph90 0 40f
ca2 aph180 0 40f
ca3 aph270 0 40f
cb0 bph0 0 40f
cb1 bph90 0 40f
cb2 bph180 0 40f
cb3 bph270 0 40f
* xa: every storage node of every flip-flop at vdd/2
.ic v(xa.xcore.xdiv.m1)=0.6 v(xa.xcore.xdiv.m2)=0.6 v(xa.xcore.xdiv.m3)=0.6 v(xa.xcore.xdiv.s1)=0.6 v(xa.dq)=0.6 v(xa.dqb)=0.6
.ic v(xa.xs15.m1)=0.6 v(xa.xs15.m2)=0.6 v(xa.xs15.m3)=0.6 v(xa.xs15.s1)=0.6 v(xa.r5)=0.6 v(xa.r5b)=0.6
.ic v(xa.xs14.m1)=0.6 v(xa.xs14.m2)=0.6 v(xa.xs14.m3)=0.6 v(xa.xs14.s1)=0.6 v(xa.r4)=0.6 v(xa.r4b)=0.6
.ic v(xa.xs13.m1)=0.6 v(xa.xs13.m2)=0.6 v(xa.xs13.m3)=0.6 v(xa.xs13.s1)=0.6 v(xa.r3)=0.6 v(xa.r3b)=0.6
.ic v(xa.xs12.m1)=0.6 v(xa.xs12.m2)=0.6 v(xa.xs12.m3)=0.6 v(xa.xs12.s1)=0.6 v(xa.r2)=0.6 v(xa.r2b)=0.6
.ic v(xa.xs11.m1)=0.6 v(xa.xs11.m2)=0.6 v(xa.xs11.m3)=0.6 v(xa.xs11.s1)=0.6 v(xa.r1)=0.6 v(xa.r1b)=0.6
.ic v(xa.xs10.m1)=0.6 v(xa.xs10.m2)=0.6 v(xa.xs10.m3)=0.6 v(xa.xs10.s1)=0.6 v(xa.r0)=0.6 v(xa.r0b)=0.6
.ic v(xa.xs25.m1)=0.6 v(xa.xs25.m2)=0.6 v(xa.xs25.m3)=0.6 v(xa.xs25.s1)=0.6 v(xa.g5)=0.6 v(xa.g5b)=0.6
.ic v(xa.xs24.m1)=0.6 v(xa.xs24.m2)=0.6 v(xa.xs24.m3)=0.6 v(xa.xs24.s1)=0.6 v(xa.g4)=0.6 v(xa.g4b)=0.6
.ic v(xa.xs23.m1)=0.6 v(xa.xs23.m2)=0.6 v(xa.xs23.m3)=0.6 v(xa.xs23.s1)=0.6 v(xa.g3)=0.6 v(xa.g3b)=0.6
.ic v(xa.xs22.m1)=0.6 v(xa.xs22.m2)=0.6 v(xa.xs22.m3)=0.6 v(xa.xs22.s1)=0.6 v(xa.g2)=0.6 v(xa.g2b)=0.6
.ic v(xa.xs21.m1)=0.6 v(xa.xs21.m2)=0.6 v(xa.xs21.m3)=0.6 v(xa.xs21.s1)=0.6 v(xa.g1)=0.6 v(xa.g1b)=0.6
.ic v(xa.xs20.m1)=0.6 v(xa.xs20.m2)=0.6 v(xa.xs20.m3)=0.6 v(xa.xs20.s1)=0.6 v(xa.g0)=0.6 v(xa.g0b)=0.6
.ic v(xa.xlsi.m1)=0.6 v(xa.xlsi.m2)=0.6 v(xa.xlsi.m3)=0.6 v(xa.xlsi.s1)=0.6 v(xa.si)=0.6 v(xa.sib)=0.6
.ic v(xa.xlsq.m1)=0.6 v(xa.xlsq.m2)=0.6 v(xa.xlsq.m3)=0.6 v(xa.xlsq.s1)=0.6 v(xa.sq)=0.6 v(xa.sqb)=0.6
.ic v(xa.xl0.m1)=0.6 v(xa.xl0.m2)=0.6 v(xa.xl0.m3)=0.6 v(xa.xl0.s1)=0.6 v(xa.tb0)=0.6 v(xa.t0)=0.6
.ic v(xa.xl1.m1)=0.6 v(xa.xl1.m2)=0.6 v(xa.xl1.m3)=0.6 v(xa.xl1.s1)=0.6 v(xa.tb1)=0.6 v(xa.t1)=0.6
.ic v(xa.xl2.m1)=0.6 v(xa.xl2.m2)=0.6 v(xa.xl2.m3)=0.6 v(xa.xl2.s1)=0.6 v(xa.tb2)=0.6 v(xa.t2)=0.6
.ic v(xa.xl3.m1)=0.6 v(xa.xl3.m2)=0.6 v(xa.xl3.m3)=0.6 v(xa.xl3.s1)=0.6 v(xa.tb3)=0.6 v(xa.t3)=0.6
.ic v(xa.xl4.m1)=0.6 v(xa.xl4.m2)=0.6 v(xa.xl4.m3)=0.6 v(xa.xl4.s1)=0.6 v(xa.tb4)=0.6 v(xa.t4)=0.6
.ic v(xa.xl5.m1)=0.6 v(xa.xl5.m2)=0.6 v(xa.xl5.m3)=0.6 v(xa.xl5.s1)=0.6 v(xa.tb5)=0.6 v(xa.t5)=0.6
.ic v(xa.xl6.m1)=0.6 v(xa.xl6.m2)=0.6 v(xa.xl6.m3)=0.6 v(xa.xl6.s1)=0.6 v(xa.tb6)=0.6 v(xa.t6)=0.6
.ic v(xa.xl7.m1)=0.6 v(xa.xl7.m2)=0.6 v(xa.xl7.m3)=0.6 v(xa.xl7.s1)=0.6 v(xa.tb7)=0.6 v(xa.t7)=0.6
.ic v(xa.xl8.m1)=0.6 v(xa.xl8.m2)=0.6 v(xa.xl8.m3)=0.6 v(xa.xl8.s1)=0.6 v(xa.tb8)=0.6 v(xa.t8)=0.6
.ic v(xa.xl9.m1)=0.6 v(xa.xl9.m2)=0.6 v(xa.xl9.m3)=0.6 v(xa.xl9.s1)=0.6 v(xa.tb9)=0.6 v(xa.t9)=0.6
.ic v(xa.xl10.m1)=0.6 v(xa.xl10.m2)=0.6 v(xa.xl10.m3)=0.6 v(xa.xl10.s1)=0.6 v(xa.tb10)=0.6 v(xa.t10)=0.6
.ic v(xa.xl11.m1)=0.6 v(xa.xl11.m2)=0.6 v(xa.xl11.m3)=0.6 v(xa.xl11.s1)=0.6 v(xa.tb11)=0.6 v(xa.t11)=0.6
.ic v(xa.xl12.m1)=0.6 v(xa.xl12.m2)=0.6 v(xa.xl12.m3)=0.6 v(xa.xl12.s1)=0.6 v(xa.tb12)=0.6 v(xa.t12)=0.6
.ic v(xa.xl13.m1)=0.6 v(xa.xl13.m2)=0.6 v(xa.xl13.m3)=0.6 v(xa.xl13.s1)=0.6 v(xa.tb13)=0.6 v(xa.t13)=0.6
.ic v(xa.xl14.m1)=0.6 v(xa.xl14.m2)=0.6 v(xa.xl14.m3)=0.6 v(xa.xl14.s1)=0.6 v(xa.tb14)=0.6 v(xa.t14)=0.6
.ic v(xa.xl15.m1)=0.6 v(xa.xl15.m2)=0.6 v(xa.xl15.m3)=0.6 v(xa.xl15.s1)=0.6 v(xa.tb15)=0.6 v(xa.t15)=0.6
* xb: divider at vdd/2; synchroniser = gray(5) = 000111 in both stages; lines t_k = 1 for even k,
* 0 for odd k (q = tb); sI = sQ = 1
.ic v(xb.xcore.xdiv.m1)=0.6 v(xb.xcore.xdiv.m2)=0.6 v(xb.xcore.xdiv.m3)=0.6 v(xb.xcore.xdiv.s1)=0.6 v(xb.dq)=0.6 v(xb.dqb)=0.6
.ic v(xb.xs10.m1)=1.2 v(xb.xs10.m2)=0.0 v(xb.xs10.s1)=0.0 v(xb.r0)=1.2 v(xb.r0b)=0.0
.ic v(xb.xs11.m1)=1.2 v(xb.xs11.m2)=0.0 v(xb.xs11.s1)=0.0 v(xb.r1)=1.2 v(xb.r1b)=0.0
.ic v(xb.xs12.m1)=1.2 v(xb.xs12.m2)=0.0 v(xb.xs12.s1)=0.0 v(xb.r2)=1.2 v(xb.r2b)=0.0
.ic v(xb.xs13.m1)=0.0 v(xb.xs13.m2)=1.2 v(xb.xs13.s1)=1.2 v(xb.r3)=0.0 v(xb.r3b)=1.2
.ic v(xb.xs14.m1)=0.0 v(xb.xs14.m2)=1.2 v(xb.xs14.s1)=1.2 v(xb.r4)=0.0 v(xb.r4b)=1.2
.ic v(xb.xs15.m1)=0.0 v(xb.xs15.m2)=1.2 v(xb.xs15.s1)=1.2 v(xb.r5)=0.0 v(xb.r5b)=1.2
.ic v(xb.xs20.m1)=1.2 v(xb.xs20.m2)=0.0 v(xb.xs20.s1)=0.0 v(xb.g0)=1.2 v(xb.g0b)=0.0
.ic v(xb.xs21.m1)=1.2 v(xb.xs21.m2)=0.0 v(xb.xs21.s1)=0.0 v(xb.g1)=1.2 v(xb.g1b)=0.0
.ic v(xb.xs22.m1)=1.2 v(xb.xs22.m2)=0.0 v(xb.xs22.s1)=0.0 v(xb.g2)=1.2 v(xb.g2b)=0.0
.ic v(xb.xs23.m1)=0.0 v(xb.xs23.m2)=1.2 v(xb.xs23.s1)=1.2 v(xb.g3)=0.0 v(xb.g3b)=1.2
.ic v(xb.xs24.m1)=0.0 v(xb.xs24.m2)=1.2 v(xb.xs24.s1)=1.2 v(xb.g4)=0.0 v(xb.g4b)=1.2
.ic v(xb.xs25.m1)=0.0 v(xb.xs25.m2)=1.2 v(xb.xs25.s1)=1.2 v(xb.g5)=0.0 v(xb.g5b)=1.2
.ic v(xb.xl0.m1)=0.0 v(xb.xl0.m2)=1.2 v(xb.xl0.s1)=1.2 v(xb.tb0)=0.0 v(xb.t0)=1.2
.ic v(xb.xl1.m1)=1.2 v(xb.xl1.m2)=0.0 v(xb.xl1.s1)=0.0 v(xb.tb1)=1.2 v(xb.t1)=0.0
.ic v(xb.xl2.m1)=0.0 v(xb.xl2.m2)=1.2 v(xb.xl2.s1)=1.2 v(xb.tb2)=0.0 v(xb.t2)=1.2
.ic v(xb.xl3.m1)=1.2 v(xb.xl3.m2)=0.0 v(xb.xl3.s1)=0.0 v(xb.tb3)=1.2 v(xb.t3)=0.0
.ic v(xb.xl4.m1)=0.0 v(xb.xl4.m2)=1.2 v(xb.xl4.s1)=1.2 v(xb.tb4)=0.0 v(xb.t4)=1.2
.ic v(xb.xl5.m1)=1.2 v(xb.xl5.m2)=0.0 v(xb.xl5.s1)=0.0 v(xb.tb5)=1.2 v(xb.t5)=0.0
.ic v(xb.xl6.m1)=0.0 v(xb.xl6.m2)=1.2 v(xb.xl6.s1)=1.2 v(xb.tb6)=0.0 v(xb.t6)=1.2
.ic v(xb.xl7.m1)=1.2 v(xb.xl7.m2)=0.0 v(xb.xl7.s1)=0.0 v(xb.tb7)=1.2 v(xb.t7)=0.0
.ic v(xb.xl8.m1)=0.0 v(xb.xl8.m2)=1.2 v(xb.xl8.s1)=1.2 v(xb.tb8)=0.0 v(xb.t8)=1.2
.ic v(xb.xl9.m1)=1.2 v(xb.xl9.m2)=0.0 v(xb.xl9.s1)=0.0 v(xb.tb9)=1.2 v(xb.t9)=0.0
.ic v(xb.xl10.m1)=0.0 v(xb.xl10.m2)=1.2 v(xb.xl10.s1)=1.2 v(xb.tb10)=0.0 v(xb.t10)=1.2
.ic v(xb.xl11.m1)=1.2 v(xb.xl11.m2)=0.0 v(xb.xl11.s1)=0.0 v(xb.tb11)=1.2 v(xb.t11)=0.0
.ic v(xb.xl12.m1)=0.0 v(xb.xl12.m2)=1.2 v(xb.xl12.s1)=1.2 v(xb.tb12)=0.0 v(xb.t12)=1.2
.ic v(xb.xl13.m1)=1.2 v(xb.xl13.m2)=0.0 v(xb.xl13.s1)=0.0 v(xb.tb13)=1.2 v(xb.t13)=0.0
.ic v(xb.xl14.m1)=0.0 v(xb.xl14.m2)=1.2 v(xb.xl14.s1)=1.2 v(xb.tb14)=0.0 v(xb.t14)=1.2
.ic v(xb.xl15.m1)=1.2 v(xb.xl15.m2)=0.0 v(xb.xl15.s1)=0.0 v(xb.tb15)=1.2 v(xb.t15)=0.0
.ic v(xb.xlsi.m1)=1.2 v(xb.xlsi.m2)=0 v(xb.xlsi.s1)=0 v(xb.si)=1.2 v(xb.sib)=0
.ic v(xb.xlsq.m1)=1.2 v(xb.xlsq.m2)=0 v(xb.xlsq.s1)=0 v(xb.sq)=1.2 v(xb.sqb)=0
.tran 5p 24n 0 10p
.control
save v(aph0) v(bph0) v(xa.xcore.ap) v(xa.xcore.an) v(xb.xcore.ap) v(xb.xcore.an) v(xa.kd) v(xb.kd) v(xa.si) v(xa.sq) v(xa.t4) v(xa.t5) v(xb.si) v(xb.t1) v(xb.t4) v(xb.t5)
run
meas tran a_first when v(aph0)=0.6 rise=1
meas tran b_first when v(bph0)=0.6 rise=1
meas tran a_last when v(aph0)=0.6 rise=last
meas tran b_last when v(bph0)=0.6 rise=last
print v(xa.si)[length(v(xa.si))-1] v(xa.sq)[length(v(xa.sq))-1] v(xa.t4)[length(v(xa.t4))-1] v(xa.t5)[length(v(xa.t5))-1]
print v(xb.si)[length(v(xb.si))-1] v(xb.t1)[length(v(xb.t1))-1] v(xb.t4)[length(v(xb.t4))-1] v(xb.t5)[length(v(xb.t5))-1]
wrdata powerup.dat v(aph0) v(bph0) v(xa.xcore.ap) v(xa.xcore.an) v(xb.xcore.ap) v(xb.xcore.an) v(xa.kd) v(xb.kd) v(xa.t4) v(xb.t1)
.endc
.end
