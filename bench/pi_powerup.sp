* pi_powerup - power-up from the worst register states [second review of the plan, case 4] (design deck, tt)
* Run: python3 tools/ngrun.py --corner tt --dir runs/pi/powerup bench/pi_powerup.sp
* Two slices, one ckbuf, bias; the pins carry gray(37) = 110111 to both.
*  xa: all 31 flip-flops (divider, synchroniser, line registers) held at vdd/2 on every storage node
*      in the operating point (m1 m2 m3 s1 q qb): every steering pair is half on, so the sign pairs
*      cancel and the mixers start with no output at all - the state closest to a dead slice. (The
*      dummy flip-flop on the ph90/ph270 taps, pi_core's XDUM, drives nothing and starts from the op.)
*  xb: line registers in an illegal, non-thermometer state (t = 1010...10, both signs negative),
*      synchroniser holding gray(5), divider at vdd/2.
* The .ic lines below were written out by a one-line loop over the flip-flop names of spice/pi.sp.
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
.ic v(xa.xcore.xdiv.m1)=0.6 v(xa.xcore.xdiv.m2)=0.6 v(xa.xcore.xdiv.m3)=0.6 v(xa.xcore.xdiv.s1)=0.6 v(xa.xcore.xdiv.q)=0.6 v(xa.xcore.xdiv.qb)=0.6
.ic v(xa.xs15.m1)=0.6 v(xa.xs15.m2)=0.6 v(xa.xs15.m3)=0.6 v(xa.xs15.s1)=0.6 v(xa.xs15.q)=0.6 v(xa.xs15.qb)=0.6
.ic v(xa.xs14.m1)=0.6 v(xa.xs14.m2)=0.6 v(xa.xs14.m3)=0.6 v(xa.xs14.s1)=0.6 v(xa.xs14.q)=0.6 v(xa.xs14.qb)=0.6
.ic v(xa.xs13.m1)=0.6 v(xa.xs13.m2)=0.6 v(xa.xs13.m3)=0.6 v(xa.xs13.s1)=0.6 v(xa.xs13.q)=0.6 v(xa.xs13.qb)=0.6
.ic v(xa.xs12.m1)=0.6 v(xa.xs12.m2)=0.6 v(xa.xs12.m3)=0.6 v(xa.xs12.s1)=0.6 v(xa.xs12.q)=0.6 v(xa.xs12.qb)=0.6
.ic v(xa.xs11.m1)=0.6 v(xa.xs11.m2)=0.6 v(xa.xs11.m3)=0.6 v(xa.xs11.s1)=0.6 v(xa.xs11.q)=0.6 v(xa.xs11.qb)=0.6
.ic v(xa.xs10.m1)=0.6 v(xa.xs10.m2)=0.6 v(xa.xs10.m3)=0.6 v(xa.xs10.s1)=0.6 v(xa.xs10.q)=0.6 v(xa.xs10.qb)=0.6
.ic v(xa.xs25.m1)=0.6 v(xa.xs25.m2)=0.6 v(xa.xs25.m3)=0.6 v(xa.xs25.s1)=0.6 v(xa.xs25.q)=0.6 v(xa.xs25.qb)=0.6
.ic v(xa.xs24.m1)=0.6 v(xa.xs24.m2)=0.6 v(xa.xs24.m3)=0.6 v(xa.xs24.s1)=0.6 v(xa.xs24.q)=0.6 v(xa.xs24.qb)=0.6
.ic v(xa.xs23.m1)=0.6 v(xa.xs23.m2)=0.6 v(xa.xs23.m3)=0.6 v(xa.xs23.s1)=0.6 v(xa.xs23.q)=0.6 v(xa.xs23.qb)=0.6
.ic v(xa.xs22.m1)=0.6 v(xa.xs22.m2)=0.6 v(xa.xs22.m3)=0.6 v(xa.xs22.s1)=0.6 v(xa.xs22.q)=0.6 v(xa.xs22.qb)=0.6
.ic v(xa.xs21.m1)=0.6 v(xa.xs21.m2)=0.6 v(xa.xs21.m3)=0.6 v(xa.xs21.s1)=0.6 v(xa.xs21.q)=0.6 v(xa.xs21.qb)=0.6
.ic v(xa.xs20.m1)=0.6 v(xa.xs20.m2)=0.6 v(xa.xs20.m3)=0.6 v(xa.xs20.s1)=0.6 v(xa.xs20.q)=0.6 v(xa.xs20.qb)=0.6
.ic v(xa.xlsi.m1)=0.6 v(xa.xlsi.m2)=0.6 v(xa.xlsi.m3)=0.6 v(xa.xlsi.s1)=0.6 v(xa.xlsi.q)=0.6 v(xa.xlsi.qb)=0.6
.ic v(xa.xlsq.m1)=0.6 v(xa.xlsq.m2)=0.6 v(xa.xlsq.m3)=0.6 v(xa.xlsq.s1)=0.6 v(xa.xlsq.q)=0.6 v(xa.xlsq.qb)=0.6
.ic v(xa.xl0.m1)=0.6 v(xa.xl0.m2)=0.6 v(xa.xl0.m3)=0.6 v(xa.xl0.s1)=0.6 v(xa.xl0.q)=0.6 v(xa.xl0.qb)=0.6
.ic v(xa.xl1.m1)=0.6 v(xa.xl1.m2)=0.6 v(xa.xl1.m3)=0.6 v(xa.xl1.s1)=0.6 v(xa.xl1.q)=0.6 v(xa.xl1.qb)=0.6
.ic v(xa.xl2.m1)=0.6 v(xa.xl2.m2)=0.6 v(xa.xl2.m3)=0.6 v(xa.xl2.s1)=0.6 v(xa.xl2.q)=0.6 v(xa.xl2.qb)=0.6
.ic v(xa.xl3.m1)=0.6 v(xa.xl3.m2)=0.6 v(xa.xl3.m3)=0.6 v(xa.xl3.s1)=0.6 v(xa.xl3.q)=0.6 v(xa.xl3.qb)=0.6
.ic v(xa.xl4.m1)=0.6 v(xa.xl4.m2)=0.6 v(xa.xl4.m3)=0.6 v(xa.xl4.s1)=0.6 v(xa.xl4.q)=0.6 v(xa.xl4.qb)=0.6
.ic v(xa.xl5.m1)=0.6 v(xa.xl5.m2)=0.6 v(xa.xl5.m3)=0.6 v(xa.xl5.s1)=0.6 v(xa.xl5.q)=0.6 v(xa.xl5.qb)=0.6
.ic v(xa.xl6.m1)=0.6 v(xa.xl6.m2)=0.6 v(xa.xl6.m3)=0.6 v(xa.xl6.s1)=0.6 v(xa.xl6.q)=0.6 v(xa.xl6.qb)=0.6
.ic v(xa.xl7.m1)=0.6 v(xa.xl7.m2)=0.6 v(xa.xl7.m3)=0.6 v(xa.xl7.s1)=0.6 v(xa.xl7.q)=0.6 v(xa.xl7.qb)=0.6
.ic v(xa.xl8.m1)=0.6 v(xa.xl8.m2)=0.6 v(xa.xl8.m3)=0.6 v(xa.xl8.s1)=0.6 v(xa.xl8.q)=0.6 v(xa.xl8.qb)=0.6
.ic v(xa.xl9.m1)=0.6 v(xa.xl9.m2)=0.6 v(xa.xl9.m3)=0.6 v(xa.xl9.s1)=0.6 v(xa.xl9.q)=0.6 v(xa.xl9.qb)=0.6
.ic v(xa.xl10.m1)=0.6 v(xa.xl10.m2)=0.6 v(xa.xl10.m3)=0.6 v(xa.xl10.s1)=0.6 v(xa.xl10.q)=0.6 v(xa.xl10.qb)=0.6
.ic v(xa.xl11.m1)=0.6 v(xa.xl11.m2)=0.6 v(xa.xl11.m3)=0.6 v(xa.xl11.s1)=0.6 v(xa.xl11.q)=0.6 v(xa.xl11.qb)=0.6
.ic v(xa.xl12.m1)=0.6 v(xa.xl12.m2)=0.6 v(xa.xl12.m3)=0.6 v(xa.xl12.s1)=0.6 v(xa.xl12.q)=0.6 v(xa.xl12.qb)=0.6
.ic v(xa.xl13.m1)=0.6 v(xa.xl13.m2)=0.6 v(xa.xl13.m3)=0.6 v(xa.xl13.s1)=0.6 v(xa.xl13.q)=0.6 v(xa.xl13.qb)=0.6
.ic v(xa.xl14.m1)=0.6 v(xa.xl14.m2)=0.6 v(xa.xl14.m3)=0.6 v(xa.xl14.s1)=0.6 v(xa.xl14.q)=0.6 v(xa.xl14.qb)=0.6
.ic v(xa.xl15.m1)=0.6 v(xa.xl15.m2)=0.6 v(xa.xl15.m3)=0.6 v(xa.xl15.s1)=0.6 v(xa.xl15.q)=0.6 v(xa.xl15.qb)=0.6
* xb: divider at vdd/2; synchroniser = gray(5) = 000111 in both stages; lines t_k = 1 for even k,
* 0 for odd k (q = tb); sI = sQ = 1
.ic v(xb.xcore.xdiv.m1)=0.6 v(xb.xcore.xdiv.m2)=0.6 v(xb.xcore.xdiv.m3)=0.6 v(xb.xcore.xdiv.s1)=0.6 v(xb.xcore.xdiv.q)=0.6 v(xb.xcore.xdiv.qb)=0.6
.ic v(xb.xs10.m1)=1.2 v(xb.xs10.m2)=0.0 v(xb.xs10.s1)=0.0 v(xb.xs10.q)=1.2 v(xb.xs10.qb)=0.0
.ic v(xb.xs11.m1)=1.2 v(xb.xs11.m2)=0.0 v(xb.xs11.s1)=0.0 v(xb.xs11.q)=1.2 v(xb.xs11.qb)=0.0
.ic v(xb.xs12.m1)=1.2 v(xb.xs12.m2)=0.0 v(xb.xs12.s1)=0.0 v(xb.xs12.q)=1.2 v(xb.xs12.qb)=0.0
.ic v(xb.xs13.m1)=0.0 v(xb.xs13.m2)=1.2 v(xb.xs13.s1)=1.2 v(xb.xs13.q)=0.0 v(xb.xs13.qb)=1.2
.ic v(xb.xs14.m1)=0.0 v(xb.xs14.m2)=1.2 v(xb.xs14.s1)=1.2 v(xb.xs14.q)=0.0 v(xb.xs14.qb)=1.2
.ic v(xb.xs15.m1)=0.0 v(xb.xs15.m2)=1.2 v(xb.xs15.s1)=1.2 v(xb.xs15.q)=0.0 v(xb.xs15.qb)=1.2
.ic v(xb.xs20.m1)=1.2 v(xb.xs20.m2)=0.0 v(xb.xs20.s1)=0.0 v(xb.xs20.q)=1.2 v(xb.xs20.qb)=0.0
.ic v(xb.xs21.m1)=1.2 v(xb.xs21.m2)=0.0 v(xb.xs21.s1)=0.0 v(xb.xs21.q)=1.2 v(xb.xs21.qb)=0.0
.ic v(xb.xs22.m1)=1.2 v(xb.xs22.m2)=0.0 v(xb.xs22.s1)=0.0 v(xb.xs22.q)=1.2 v(xb.xs22.qb)=0.0
.ic v(xb.xs23.m1)=0.0 v(xb.xs23.m2)=1.2 v(xb.xs23.s1)=1.2 v(xb.xs23.q)=0.0 v(xb.xs23.qb)=1.2
.ic v(xb.xs24.m1)=0.0 v(xb.xs24.m2)=1.2 v(xb.xs24.s1)=1.2 v(xb.xs24.q)=0.0 v(xb.xs24.qb)=1.2
.ic v(xb.xs25.m1)=0.0 v(xb.xs25.m2)=1.2 v(xb.xs25.s1)=1.2 v(xb.xs25.q)=0.0 v(xb.xs25.qb)=1.2
.ic v(xb.xl0.m1)=0.0 v(xb.xl0.m2)=1.2 v(xb.xl0.s1)=1.2 v(xb.xl0.q)=0.0 v(xb.xl0.qb)=1.2
.ic v(xb.xl1.m1)=1.2 v(xb.xl1.m2)=0.0 v(xb.xl1.s1)=0.0 v(xb.xl1.q)=1.2 v(xb.xl1.qb)=0.0
.ic v(xb.xl2.m1)=0.0 v(xb.xl2.m2)=1.2 v(xb.xl2.s1)=1.2 v(xb.xl2.q)=0.0 v(xb.xl2.qb)=1.2
.ic v(xb.xl3.m1)=1.2 v(xb.xl3.m2)=0.0 v(xb.xl3.s1)=0.0 v(xb.xl3.q)=1.2 v(xb.xl3.qb)=0.0
.ic v(xb.xl4.m1)=0.0 v(xb.xl4.m2)=1.2 v(xb.xl4.s1)=1.2 v(xb.xl4.q)=0.0 v(xb.xl4.qb)=1.2
.ic v(xb.xl5.m1)=1.2 v(xb.xl5.m2)=0.0 v(xb.xl5.s1)=0.0 v(xb.xl5.q)=1.2 v(xb.xl5.qb)=0.0
.ic v(xb.xl6.m1)=0.0 v(xb.xl6.m2)=1.2 v(xb.xl6.s1)=1.2 v(xb.xl6.q)=0.0 v(xb.xl6.qb)=1.2
.ic v(xb.xl7.m1)=1.2 v(xb.xl7.m2)=0.0 v(xb.xl7.s1)=0.0 v(xb.xl7.q)=1.2 v(xb.xl7.qb)=0.0
.ic v(xb.xl8.m1)=0.0 v(xb.xl8.m2)=1.2 v(xb.xl8.s1)=1.2 v(xb.xl8.q)=0.0 v(xb.xl8.qb)=1.2
.ic v(xb.xl9.m1)=1.2 v(xb.xl9.m2)=0.0 v(xb.xl9.s1)=0.0 v(xb.xl9.q)=1.2 v(xb.xl9.qb)=0.0
.ic v(xb.xl10.m1)=0.0 v(xb.xl10.m2)=1.2 v(xb.xl10.s1)=1.2 v(xb.xl10.q)=0.0 v(xb.xl10.qb)=1.2
.ic v(xb.xl11.m1)=1.2 v(xb.xl11.m2)=0.0 v(xb.xl11.s1)=0.0 v(xb.xl11.q)=1.2 v(xb.xl11.qb)=0.0
.ic v(xb.xl12.m1)=0.0 v(xb.xl12.m2)=1.2 v(xb.xl12.s1)=1.2 v(xb.xl12.q)=0.0 v(xb.xl12.qb)=1.2
.ic v(xb.xl13.m1)=1.2 v(xb.xl13.m2)=0.0 v(xb.xl13.s1)=0.0 v(xb.xl13.q)=1.2 v(xb.xl13.qb)=0.0
.ic v(xb.xl14.m1)=0.0 v(xb.xl14.m2)=1.2 v(xb.xl14.s1)=1.2 v(xb.xl14.q)=0.0 v(xb.xl14.qb)=1.2
.ic v(xb.xl15.m1)=1.2 v(xb.xl15.m2)=0.0 v(xb.xl15.s1)=0.0 v(xb.xl15.q)=1.2 v(xb.xl15.qb)=0.0
.ic v(xb.xlsi.m1)=1.2 v(xb.xlsi.m2)=0 v(xb.xlsi.s1)=0 v(xb.xlsi.q)=1.2 v(xb.xlsi.qb)=0
.ic v(xb.xlsq.m1)=1.2 v(xb.xlsq.m2)=0 v(xb.xlsq.s1)=0 v(xb.xlsq.q)=1.2 v(xb.xlsq.qb)=0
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
