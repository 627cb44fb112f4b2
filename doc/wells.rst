Well bias of the main pump
==========================

Each transfer device Mk sits in its own n-well Wk. Over one cycle the highest level either
terminal of Mk reaches is the peak of its downstream node, so we hold each well at that peak:
W1 at N1's, W2 at N2's, W3 at N3's, and W4 and W5 (Mr) at N4's, because Mr's downstream side is
the static VLCD. The first circuit's cross-coupled well pairs acted only once their terminals
differed by a threshold and forward biased every junction on the kick edges. The held wells cut
that by a factor of seven to nine in regulation but leave start-up open, as described below.

Hold switch
-----------

A hold switch MHk (pfet_g5v0d10v5 4/0.5 um, in Wk) connects the peak node to Wk. Its gate Hk is
a floating node that a 0.2 pF capacitor CHk pulls down from the pulse line WAN (W1, W3) or WBN
(W2, W4, W5). clkgen makes the pulses:

- WAN is low while ENA is high and KAN is still high. It falls with the phase-1 enable, as K1
  and K3 rise, and rises again when KAN falls and opens M2 and M4. WBN does the same on ENB,
  K2, K4 and KBN.
- ENA and ENB include PUMP, so skipped cycles and EN low give no pulses, and the wells hold.
- ENB follows LOW13D and ENA follows LOW24D, so a pulse starts only after the upstream kick
  has fallen. The well then rides up with its own node's kick and keeps the peak while the node
  gives its charge to the next stage.

The pulse must not start before the kick. In a trial with a 2.5 ns delay between ENA and the
kick predrive, the open switch drained each held well about 0.35 V into its node's low level
before the kick rose, and the node then ran 0.36 V above the well (attempt 3c in Attempts on
the well bias).

Gate restore
------------

Hk must sit at Wk between pulses, or the switch leaks and Hk itself, a p+ node in the well,
rises above a well that droops. A cross-coupled pair restores it. MRHk (1/0.5 um) ties Hk to
Wk while its gate Pk is low, and MRPk (1/0.5 um) ties Pk to Wk while Hk is low. Pk hangs on a
75 fF capacitor from PAN (W1, W3) or PBN (W2, W4, W5), each a nor2 of the pulse line and OPENA
or OPENB:

- Between pulses PAN is low and Pk sits a line swing below the well, so MRHk holds Hk on the
  well as the well droops.
- PAN rises just after WAN falls, while MRPk holds Pk on the well, so MRHk is off through the
  pulse.
- PAN falls on OPENA, before KAN falls and ends the pulse, so Hk comes back up onto the risen
  well through MRHk.

At tt each pulse lasts 4.0 ns, the kick crosses VDD/2 0.3 ns after the pulse starts, PAN or PBN
rises 0.06 ns after it starts and falls 0.13 to 0.18 ns before it ends (stage bench waveforms
at tt, before the KAN and KBN hold was added). These margins are thin; the review noted them
too.

Pk first hung on KAN and KBN themselves. The gate kicks push those lines above VDD, and Pk
followed them 0.65 V above its well at tt (attempt 3a).

Each well also carries a 0.45 pF reservoir CWk to VSS. A falling node drags a floating well
down through the device's junction capacitance, by about 3 % of the node's step with the
reservoir, and the floating nodes inside the well do not follow.

Gate clamp wells
----------------

Each gate clamp MSk in auxpump has its own n-well Xk. Its p+ terminals are the gate Gk and the
downstream node, and the well pairs MXAk and MXBk (pfet_g5v0d10v5 16/0.5 um in four fingers) add
the upstream node, so Xk must sit at or above all three. The pairs tie Xk to the higher of the
two chain nodes once they differ by a threshold. No clamp well sits on a chain node, because a
falling kick pulls a low chain node below ground at start-up (see Design failures).

The original 1/0.5 um pairs could not charge the well behind a kick edge of about 1 ns, and the
downstream node rose 0.6 to 0.8 V above it. The 16/0.5 um pairs follow the kick within
0.34 V. We kept the pairs rather than the held wells. With each clamp in its device's held well
Wk, the well sits a full kick above the clamp's source while the clamp brings the gate down
after the node falls. The body effect leaves the gate higher when the gate kick starts, and at
ss_cold M1 ended its transfer with 1.52 V of source-gate voltage instead of 1.67 V and the
capacity fell to 21.2 uA (attempt 1 in Attempts on the gate clamp wells). Pairs wider than
16/0.5 um make the figure worse at ff_hot, because while the node falls with the upstream node
low, MXBk ties the well to the falling node before the clamp has brought the gate down.

Two effects remain, each about 0.3 V:

- On the rising kick edge the well still lags the node, by less than the gate does.
- When KAN or KBN falls, the gate drops by about VDD and drags the well down through the clamp's
  drain junction. The two chain nodes are then within a threshold of each other, so neither pair
  conducts and the well floats.

Capacitors on each well, to VSS, to the downstream node or from the kicks of both chain nodes,
did not help (attempt 3).

Figures
-------

The stage benches drive clkgen, auxpump and mainpump together at full duty (see Gate drive of
the main pump). The figures are the highest p+ node in a well minus the well, on the schematic.
The stage and stage_startup figures come from `signoff run` in .ci/run on a clean clone, the
stage_skip figures from `signoff sim` of that bench at each corner on the same circuit, and the
first circuit's from `signoff sim` of the stage bench on a copy with its cross-coupled wells and
five CK units.

====================================================  =======  =======  =======
Figure (V)                                            tt       ss_cold  ff_hot
====================================================  =======  =======  =======
Regulation, stage bench, W1 to W5 (junction_max_v)     0.108    0.087    0.129  
Regulation, stage bench, first circuit, 5 units        0.865    0.779    0.868
Skip of 25 cycles, stage_skip (skip_junction_max_v)    1.7e-5   1.0e-5   1.5e-5
Start-up from 0 V, stage_startup (junction_max_v)      1.68     1.53     1.83   
Clamp wells X1 to X5, stage (clamp_junction_max_v)     0.337    0.243    0.335  
Clamp wells, skip (skip_clamp_junction_max_v)          3.1e-8   1.6e-8   9.7e-8
Clamp wells, start-up (clamp_junction_max_v)           1.38     1.29     1.43   
====================================================  =======  =======  =======

What remains is the following:

- In regulation the wells still lag their nodes by about 60 mV on the kick edge, and the
  floating Pk returns to the level the well had before it drooped, by up to 0.1 V. The
  stage_junctions row stays unmet.
- Start-up is not solved. While the drive exceeds the kick, the upstream node's kicked level is
  above a well held at the downstream node's peak, and every well is forward biased by about
  1.1 V for many cycles (M1 1.54 to 1.84 V, since W1 starts at 0 V with VDD up). A start-up
  mode in which each well follows its upstream node until VLCD is up, for example until READY
  rises, is the fix the review found (case V1), and it is not built.
- The gate clamp wells in auxpump still use cross-coupled pairs, now 16/0.5 um, and are forward
  biased by 0.24 to 0.34 V in regulation (case V7, see Gate clamp wells). With the 1/0.5 um
  pairs they were 0.62 to 0.77 V on the stage bench and 1.58 V at tt and 1.68 V at ff_hot from
  0 V (stage_startup, schematic). At start-up every clamp well's worst forward bias falls within
  the first nanosecond, while the wells charge from 0 V with VDD already up, as W1's does.
- With EN low the wells float, and W1 is not tied to VDD (case V6). Over the 4 us after EN falls
  in the enlow bench at ff_hot no transfer or clamp junction rises above its well by more than
  0.2 mV, but a longer bleed-down is not simulated.

Holding the peak costs body effect during the transfer. With the first circuit's five CK units
the pump carried 20.0 uA at ss_cold against 24.9 uA with the cross-coupled wells. Seven units
give 29.9 uA with 20/0.5 um gate clamps and 28.2 uA with the present 80/0.5 um clamps (see
Gate drive of the main pump).
