* ---------------------------------------------------------------------------
* settle.sp: ring and divider stand-ins for the settling run
* ---------------------------------------------------------------------------

* ---------------------------------------------------------------------------
* Ring and divide-by-8
* ---------------------------------------------------------------------------
* The divided clock is an oscillator at the ring's frequency over 8, which
* holds the phase of the ring and its divider together. The ring's frequency
* is a quadratic in the base code about ccode, fitted to the transistor ring
* at the corner within its preset band.
.subckt ringdiv_behav code9 code8 code7 code6 code5 code4 code3 code2 code1 code0 ckl cklb vdd vss
+ params: fcode=4e9 gain=1e6 curve=0 ccode=512 phase=0

* base code from its bits
Bcode  code  vss V = 512*u(v(code9)-0.5*v(vdd)) + 256*u(v(code8)-0.5*v(vdd))
+                  + 128*u(v(code7)-0.5*v(vdd)) + 64*u(v(code6)-0.5*v(vdd))
+                  + 32*u(v(code5)-0.5*v(vdd)) + 16*u(v(code4)-0.5*v(vdd))
+                  + 8*u(v(code3)-0.5*v(vdd)) + 4*u(v(code2)-0.5*v(vdd))
+                  + 2*u(v(code1)-0.5*v(vdd)) + u(v(code0)-0.5*v(vdd))

* divided angular frequency, rad/ns
Bomega omega vss V = 6.2831853e-9/8 * (fcode + gain*(v(code)-ccode) + curve*(v(code)-ccode)*(v(code)-ccode))

* state equations, rates per ns; a weak pull holds the amplitude at 1
Cxi    xi  vss 1p IC={cos(phase)}
Cxq    xq  vss 1p IC={sin(phase)}
Bxi    vss xi  I = 1e-3*v(omega)*(-v(xq) + 0.05*(1 - v(xi)*v(xi) - v(xq)*v(xq))*v(xi))
Bxq    vss xq  I = 1e-3*v(omega)*( v(xi) + 0.05*(1 - v(xi)*v(xi) - v(xq)*v(xq))*v(xq))

* outputs, edges of about 30 ps
Bckl   ckl  vss V = 0.5*v(vdd)*(1 + tanh(v(xi)/0.05))
Bcklb  cklb vss V = 0.5*v(vdd)*(1 - tanh(v(xi)/0.05))
.ends ringdiv_behav

* ---------------------------------------------------------------------------
* Bang-bang detector
* ---------------------------------------------------------------------------
* The decision is 1 when the data input is already high at the clock's
* rising edge, as bbpd A decides when ckl is early.
.subckt bbpd_behav_flop inp clk dec vdd vss
.model bbpd_in   adc_bridge in_low=0.35 in_high=0.35 rise_delay=1p fall_delay=1p
.model bbpd_flop d_dff clk_delay=30p set_delay=1p reset_delay=1p
.model bbpd_out  dac_bridge out_low=0 out_high=0.7 t_rise=20p t_fall=20p
Ain    [inp clk] [dinp dclk] bbpd_in
Aflop  dinp dclk NULL NULL ddec ddecb bbpd_flop
Aout   [ddec] [dec] bbpd_out
.ends bbpd_behav_flop
