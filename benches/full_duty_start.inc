* full-duty start of the pump stage decks, near the settled levels with VLCD held at 5.0 V
* Each held well starts near its node's peak at full duty: about 2 VDD on N1 and 5.4 V on N4.
* Wells started higher come down through the hold switches only over several microseconds.
* Each hold gate Hk starts on its well, where the restore returns it after every pumped cycle of
* a start-up. A float_drop above 0 starts every Hk that far below its well instead, and a
* negative one at the level it had with EN low before the EN-low state was defined, about
* VDD (6 - k)/5 (make reachable).
.param float_drop=0
.ic v(n1)=2.6 v(n2)=3.4 v(n3)=4.2 v(n4)=5.0 v(g1)=2.6 v(g2)=3.4 v(g3)=4.2 v(g4)=5 v(g5)=5
+ v(xm.w1)={2*vdd-0.16} v(xm.w2)={(4*vdd+5.08)/3} v(xm.w3)={(2*vdd+10.64)/3} v(xm.w4)=5.4 v(xm.w5)=5.4
+ v(xm.h1)={float_drop < 0 ? vdd : 2*vdd-0.16-float_drop}
+ v(xm.h2)={float_drop < 0 ? 0.8*vdd : (4*vdd+5.08)/3-float_drop}
+ v(xm.h3)={float_drop < 0 ? 0.6*vdd : (2*vdd+10.64)/3-float_drop}
+ v(xm.h4)={float_drop < 0 ? 0.4*vdd : 5.4-float_drop}
+ v(xm.h5)={float_drop < 0 ? 0.2*vdd : 5.4-float_drop}
