* ---------------------------------------------------------------------------
* ring.sp: behavioural quadrature ring for loop development
* ---------------------------------------------------------------------------
.subckt ring_behav inj_ip inj_in inj_qp inj_qn ip in qp qn tapp tapn range1 range0 band3 band2 band1 band0
+ code9 code8 code7 code6 code5 code4 code3 code2 code1 code0 det8 det7 det6 det5 det4 det3 det2 det1 det0
+ det_sel en nbias pbias vdd vss
.param fcentre=4.0e9 bandstep=1.07 dacspan=0.25 detspan=0.015 amin=0.5 tpulse=0.03

* control decode
Bband  band  vss V = 8*u(v(band3)-0.35) + 4*u(v(band2)-0.35) + 2*u(v(band1)-0.35) + u(v(band0)-0.35)
Bcode  code  vss V = 512*u(v(code9)-0.35) + 256*u(v(code8)-0.35) + 128*u(v(code7)-0.35)
+                  + 64*u(v(code6)-0.35) + 32*u(v(code5)-0.35) + 16*u(v(code4)-0.35)
+                  + 8*u(v(code3)-0.35) + 4*u(v(code2)-0.35) + 2*u(v(code1)-0.35) + u(v(code0)-0.35)
Bdet   det   vss V = (1 - 2*u(v(det8)-0.35)) * (128*u(v(det7)-0.35) + 64*u(v(det6)-0.35)
+                  + 32*u(v(det5)-0.35) + 16*u(v(det4)-0.35)
+                  + 8*u(v(det3)-0.35) + 4*u(v(det2)-0.35) + 2*u(v(det1)-0.35) + u(v(det0)-0.35))
Bomega omega vss V = 6.2831853e-9 * fcentre * pwr(bandstep, 8 - v(band))
+                  * (1 + dacspan*(v(code)-512)/1024) * (1 + detspan*v(det)/63)

* state equations, rates per ns
Cxi xi vss 1p
Cxq xq vss 1p
Rxi xi vss 1g
Rxq xq vss 1g
Bxi vss xi I = 1e-3*(-v(omega)*v(xq) + 0.2*v(omega)*(1 - v(xi)*v(xi) - v(xq)*v(xq))*v(xi)
+            + amin/tpulse/0.7*(v(inj_ip) - v(inj_in)))
Bxq vss xq I = 1e-3*( v(omega)*v(xi) + 0.2*v(omega)*(1 - v(xi)*v(xi) - v(xq)*v(xq))*v(xq)
+            + amin/tpulse/0.7*(v(inj_qp) - v(inj_qn)))
Ikick vss xi PULSE(0 10u 0 1p 1p 100p 1)

* outputs
Bip ipx vss V = 0.35 + 0.2*v(xi)
Bin inx vss V = 0.35 - 0.2*v(xi)
Bqp qpx vss V = 0.35 + 0.2*v(xq)
Bqn qnx vss V = 0.35 - 0.2*v(xq)
Rip ipx ip 500
Rin inx in 500
Rqp qpx qp 500
Rqn qnx qn 500
Btp tapp vss V = v(det_sel) > 0.35 ? v(qpx) : v(ipx)
Btn tapn vss V = v(det_sel) > 0.35 ? v(qnx) : v(inx)
Rload vdd vss 1meg
.ends ring_behav
