* well junction traces of the pump stage decks, read inside their .control section
* fk is the highest p+ terminal in transfer well Wk over the well, the hold switch's gate
* included, and ck the same for gate clamp well Xk; uk is the higher chain node of device k.
* W1 and X1 also hold the EN-low tie gates TW1 and TX1.
let u1 = (v(vdd)+v(n1)+abs(v(vdd)-v(n1)))/2
let t1 = v(xm.tw1)
let q1 = (v(xm.h1)+t1+abs(v(xm.h1)-t1))/2
let f1 = (u1+q1+abs(u1-q1))/2-v(xm.w1)
let u2 = (v(n1)+v(n2)+abs(v(n1)-v(n2)))/2
let q2 = v(xm.h2)
let f2 = (u2+q2+abs(u2-q2))/2-v(xm.w2)
let u3 = (v(n2)+v(n3)+abs(v(n2)-v(n3)))/2
let q3 = v(xm.h3)
let f3 = (u3+q3+abs(u3-q3))/2-v(xm.w3)
let u4 = (v(n3)+v(n4)+abs(v(n3)-v(n4)))/2
let q4 = v(xm.h4)
let f4 = (u4+q4+abs(u4-q4))/2-v(xm.w4)
let u5 = (v(n4)+v(vlcd)+abs(v(n4)-v(vlcd)))/2
let q5 = v(xm.h5)
let f5 = (u5+q5+abs(u5-q5))/2-v(xm.w5)
let s1 = (v(g1)+v(xa.tx1)+abs(v(g1)-v(xa.tx1)))/2
let c1 = (u1+s1+abs(u1-s1))/2-v(xa.x1)
let c2 = (u2+v(g2)+abs(u2-v(g2)))/2-v(xa.x2)
let c3 = (u3+v(g3)+abs(u3-v(g3)))/2-v(xa.x3)
let c4 = (u4+v(g4)+abs(u4-v(g4)))/2-v(xa.x4)
let c5 = (u5+v(g5)+abs(u5-v(g5)))/2-v(xa.x5)
