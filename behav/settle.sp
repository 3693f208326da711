* ---------------------------------------------------------------------------
* settle.sp: ring and divider stand-ins for the settling run
* ---------------------------------------------------------------------------

* ---------------------------------------------------------------------------
* Ring and divide-by-8
* ---------------------------------------------------------------------------
* The divided clock is an oscillator at the ring's frequency over 8, which
* holds the phase of the ring and its divider together. The ring's frequency
* is a quadratic in the base code about ccode, fitted to the transistor ring
* at the corner within its preset band, plus the drift node in MHz.
.subckt ringdiv_behav code9 code8 code7 code6 code5 code4 code3 code2 code1 code0 drift ckl cklb vdd vss
+ params: fcode=4e9 gain=1e6 curve=0 ccode=512 phase=0

* base code from its bits
Bcode  code  vss V = 512*u(v(code9)-0.5*v(vdd)) + 256*u(v(code8)-0.5*v(vdd))
+                  + 128*u(v(code7)-0.5*v(vdd)) + 64*u(v(code6)-0.5*v(vdd))
+                  + 32*u(v(code5)-0.5*v(vdd)) + 16*u(v(code4)-0.5*v(vdd))
+                  + 8*u(v(code3)-0.5*v(vdd)) + 4*u(v(code2)-0.5*v(vdd))
+                  + 2*u(v(code1)-0.5*v(vdd)) + u(v(code0)-0.5*v(vdd))

* divided angular frequency, rad/ns
Bomega omega vss V = 6.2831853e-9/8 * (fcode + gain*(v(code)-ccode) + curve*(v(code)-ccode)*(v(code)-ccode)
+                  + 1e6*v(drift))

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
* Injection-locked main ring and its divider
* ---------------------------------------------------------------------------
* The state is the ring's phase lead e on the ideal grid of 8 edges per
* reference period, in output periods, so that it stays small and the
* simulator's relative tolerance holds it to a fraction of a femtosecond.
* Each reference pulse moves the edges earlier by the fitted correction at
* the phase where the pulse hits, -e. The bench's window pulses carry unit
* area in 1/ns at each rising edge of the reference, and eh holds e from
* just before each window to its end, so the whole correction is taken at
* the phase of the hit, as the model's pulse map takes it.
.subckt mainring_behav code9 code8 code7 code6 code5 code4 code3 code2 code1 code0
+ det8 det7 det6 det5 det4 det3 det2 det1 det0 inj_en win hold drift ckword vdd vss
+ params: fcode=4e9 gain=1e6 curve=0 ccode=512 detgain=0 fref=500e6 start=0 word=0
+ c0=0 c1=0 c2=0 c3=0 c4=0 c5=0 c6=0 c7=0 c8=0

* base code and detune from their bits
Bcode  code  vss V = 512*u(v(code9)-0.5*v(vdd)) + 256*u(v(code8)-0.5*v(vdd))
+                  + 128*u(v(code7)-0.5*v(vdd)) + 64*u(v(code6)-0.5*v(vdd))
+                  + 32*u(v(code5)-0.5*v(vdd)) + 16*u(v(code4)-0.5*v(vdd))
+                  + 8*u(v(code3)-0.5*v(vdd)) + 4*u(v(code2)-0.5*v(vdd))
+                  + 2*u(v(code1)-0.5*v(vdd)) + u(v(code0)-0.5*v(vdd))
Bdet   det   vss V = (1 - 2*u(v(det8)-0.5*v(vdd))) * (128*u(v(det7)-0.5*v(vdd)) + 64*u(v(det6)-0.5*v(vdd))
+                  + 32*u(v(det5)-0.5*v(vdd)) + 16*u(v(det4)-0.5*v(vdd))
+                  + 8*u(v(det3)-0.5*v(vdd)) + 4*u(v(det2)-0.5*v(vdd))
+                  + 2*u(v(det1)-0.5*v(vdd)) + u(v(det0)-0.5*v(vdd)))

* ring frequency less 8 reference cycles, MHz
Boff   off   vss V = (fcode - 8*fref + gain*(v(code)-ccode) + curve*(v(code)-ccode)*(v(code)-ccode)
+                  + detgain*v(det))*1e-6 + v(drift)

* correction of one pulse at the held phase, output periods
Bcorr  corr  vss V = c0 + c1*cos(6.2831853*v(eh)) - c2*sin(6.2831853*v(eh))
+                  + c3*cos(12.566371*v(eh)) - c4*sin(12.566371*v(eh))
+                  + c5*cos(18.849556*v(eh)) - c6*sin(18.849556*v(eh))
+                  + c7*cos(25.132741*v(eh)) - c8*sin(25.132741*v(eh))

* phase lead and its held copy, 20 ps to track
Ce     e    vss 1p IC={start}
Be     vss  e   I = 1e-6*v(off) + 1e-3*v(corr)*v(win)*u(v(inj_en)-0.5*v(vdd))
Ceh    eh   vss 1p IC={start}
Beh    vss  eh  I = 5e-2*(1 - v(hold))*(v(e) - v(eh))

* main divider's output, edges of about 30 ps
Bword  ckword vss V = 0.5*v(vdd)*(1 + tanh(sin(6.2831853*(fref*time + v(e)/8 + word))/0.05))
.ends mainring_behav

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
