* full-duty start of the pump stage decks, near the settled levels with VLCD held at 5.0 V
* Each held well starts near its node's peak at full duty: about 2 VDD on N1 and 5.4 V on N4.
* Wells started higher come down through the hold switches only over several microseconds.
* A start-up from EN low leaves each hold gate Hk at its EN-low level, about VDD (6 - k)/5,
* while its well rises, and latches the restore pair with Pk on the well (startup bench,
* regulating stretch), so the decks start there. A float_drop of 0 or more starts every Hk
* and Pk that far below its well instead (make reachable).
.param float_drop=-1
.ic v(n1)=2.6 v(n2)=3.4 v(n3)=4.2 v(n4)=5.0 v(g1)=2.6 v(g2)=3.4 v(g3)=4.2 v(g4)=5 v(g5)=5
+ v(xm.w1)={2*vdd-0.16} v(xm.w2)={(4*vdd+5.08)/3} v(xm.w3)={(2*vdd+10.64)/3} v(xm.w4)=5.4 v(xm.w5)=5.4
+ v(xm.h1)={float_drop < 0 ? vdd : 2*vdd-0.16-float_drop}
+ v(xm.h2)={float_drop < 0 ? 0.8*vdd : (4*vdd+5.08)/3-float_drop}
+ v(xm.h3)={float_drop < 0 ? 0.6*vdd : (2*vdd+10.64)/3-float_drop}
+ v(xm.h4)={float_drop < 0 ? 0.4*vdd : 5.4-float_drop}
+ v(xm.h5)={float_drop < 0 ? 0.2*vdd : 5.4-float_drop}
+ v(xm.p1)={2*vdd-0.16-max(float_drop, 0)} v(xm.p2)={(4*vdd+5.08)/3-max(float_drop, 0)}
+ v(xm.p3)={(2*vdd+10.64)/3-max(float_drop, 0)} v(xm.p4)={5.4-max(float_drop, 0)}
+ v(xm.p5)={5.4-max(float_drop, 0)}
