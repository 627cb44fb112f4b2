Well bias of the main pump
==========================

Each transfer device Mk sits in its own n-well Wk. Over one cycle the highest level either
terminal of Mk reaches is the peak of its downstream node, so we hold each well at that peak:
W1 at N1's, W2 at N2's, W3 at N3's, and W4 and W5 (Mr) at N4's, because Mr's downstream side is
the static VLCD. The first circuit's cross-coupled well pairs acted only once their terminals
differed by a threshold and forward biased every junction on the kick edges by about 0.8 V.
The held wells, with each hold gate returned to its well by a driven restore device, leave
0.14 to 0.15 V at full duty and about 0.01 V on the chain nodes in regulation at tt, and they
keep that state from any start (see Starting state). They have no start-up mode yet.

Hold switch
-----------

A hold switch MHk (pfet_g5v0d10v5 4/0.5 um, in Wk) connects the peak node to Wk. Its gate Hk is
a floating node that a 0.2 pF capacitor CHk pulls down from the pulse line WAN (W1, W3) or WBN
(W2, W4, W5). clkgen makes the pulses:

- WAN is low while ENA is high, K1 and K3 are both sensed high (HIGH13) and KAN is still
  high. It falls when the kicks are about halfway up and rises again when KAN falls and opens
  M2 and M4. WBN does the same on ENB, HIGH24 and KBN.
- ENA and ENB include PUMP, so skipped cycles and EN low give no pulses, and the wells hold.
  They also keep the line high at the end of a phase, when KAN or KBN rises again while the
  kicks are still high.
- ENB follows LOW13D and ENA follows LOW24D, so a pulse starts only after the upstream kick
  has fallen. The well then rides up with its own node's kick and keeps the peak while the node
  gives its charge to the next stage.

The pulse must not start before the kick. While the node is below its held well, the open
switch drains the well into it. In a trial with a 2.5 ns delay between ENA and the kick
predrive, each held well lost about 0.35 V before the kick rose, and the node then ran 0.36 V
above the well (attempt 3c in Attempts on the well bias). Pulses that started with the enable
still lost part of the well at the foot of the kick, and starting them halfway up cut the
full-duty figure by about a third (attempt 3 in Attempts on a well bias with one stable
state).

Gate restore
------------

Hk must sit at Wk between pulses, or the switch leaks and Hk itself, a p+ node in the well,
rises above a well that droops. A restore device MRHk (pfet_g5v0d10v5 1/0.5 um, source and body
on Wk, drain on Hk) ties Hk to the well. Its gate is the gate line of the next transfer device,
whose fall ends the pulse:

=====  ============  ===========  ========================================
Well   Pulse line    MRH gate     MRH on
=====  ============  ===========  ========================================
W1     WAN           G2           while M2 conducts, after the W1 pulse
W2     WBN           G3           while M3 conducts, after the W2 pulse
W3     WAN           G4           while M4 conducts, after the W3 pulse
W4     WBN           G5           while Mr conducts, after the W4 pulse
W5     WBN           G5           while Mr conducts, after the W5 pulse
=====  ============  ===========  ========================================

Through the pulse the next gate is still clamped near its own node's low level, which is less
than a threshold below the well in regulation, so MRHk stays off while CHk holds Hk down. When
KAN or KBN falls, the gate drops by about 0.9 VDD, MRHk sees 1.9 to 2.9 V of source-gate
voltage and returns Hk onto the well in a few nanoseconds, long before the node falls at the
end of the phase. Hk is therefore restored in every pumped cycle, whatever level it was left
at, and the restore has no state of its own. MRH5 has no next device and uses G5 as MRH4 does.

The first circuit restored Hk through a cross-coupled pair, MRHk with a partner MRPk whose gate
was Hk, and a restore node Pk on a 75 fF capacitor from a line (PAN or PBN) that was high only
inside the pulse. That pair had two stable states, and a start-up from EN low reached the wrong
one (see Starting state). With Pk resting on its well while its line was low, the capacitors
also carried 5.0 to 5.6 V at ff_hot. Both faults went with the pair, and PAN and PBN with it.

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

Starting state
--------------

The first restore was a cross-coupled pair, and it had two stable states. As the wells rose at
start-up, each hold gate stayed at its EN-low level, the pair latched with the hold switch on,
and the part then regulated with every transfer junction forward biased by about 1 V on every
pumped cycle (design review S6). The benches had started from an .ic with every hold gate on
its well, the other state, which no start-up reached.

The driven restore has no state of its own. MRHk's gate is a line that the gate pump drives low
after every pulse, so each hold gate returns to its well in the first pumped cycle from
wherever it starts, and stays there. The benches therefore start every hold gate on its well
again, and check that this is the state a start-up reaches:

- The startup bench (whole circuit, code 8, 20 uA) starts from the disabled operating point,
  pauses when READY first rises, and runs on 11.2 us. From 1 us after READY it prints the mean
  VLCD, ripple, efficiency and pumped duty over whole skip cycles, the junction peaks, and each
  hold gate's offset from its well where its pulse line has been high for at least 20 ns. CI
  runs it at ss_cold, where the rows startup_regulating_junctions and startup_hold_gates hold
  its figures; `make startup-regulation` runs tt and ff_hot.
- stage_startup starts from the operating point with EN and PUMP held low, raises EN at 0.5 us
  and releases PUMP 10 ns after a later CLK rising edge, as skip_ctrl would.
- stage and stage_skip (benches/full_duty_start.inc) and the held-code runs of regulation and
  enlow (circuit.initial_conditions) start every hold gate on its well. The bench parameter
  float_drop starts each one that far below its well instead, and a negative value at the level
  it had with EN low before the EN-low state was defined, about VDD (6 - k)/5.

Start-up into regulation, from the startup bench (extracted pumps, code 8, `signoff sim` of
each corner):

=====================================================  =======  =======  =======
Figure                                                 tt       ss_cold  ff_hot
=====================================================  =======  =======  =======
EN to 4.5 V (us)                                       13.07    38.68    9.07
READY after EN (us)                                    16.26    52.27    11.46
Mean VLCD, regulating (V)                              5.011    4.996    5.022
Ripple, regulating (mV)                                71.4     42.4     93.7
Efficiency, regulating (%)                             45.6     45.0     39.8
Pumped cycles, regulating (%)                          36.0     70.6     26.5
Transfer junctions, regulating (V)                     0.135    0.132    0.204
Clamp junctions, regulating (V)                        0.355    0.306    0.418
Largest hold gate offset from its well (V)             0.135    0.132    0.114
=====================================================  =======  =======  =======

These runs start from the EN-low state of the section below. From the earlier EN-low state they
gave 13.08, 38.30 and 9.26 us to 4.5 V, 72.9, 41.5 and 91.2 mV of ripple and 0.140, 0.137 and
0.205 V on the transfer junctions. The latched pair gave 1.02, 1.10 and 0.94 V on the transfer junctions, 124, 75 and 174 mV of
ripple and 34.2, 40.9 and 30.2 % efficiency in the same runs before (previous landing). The
largest hold gate offset is H1's, above its well. A well that falls during its own pulse
leaves its hold gate above it until MRHk restores it (design review D2); which edge sets this
figure was not traced.

Is the bench state the one a start-up reaches?
----------------------------------------------

`make reachable` was last run before the EN-low state below was defined, and was not run again
with it. It runs each steady-state bench at tt from its own start (every hold gate on its
well), with every hold gate 2 V below its well (float_drop=2), and with every hold gate at its
EN-low level (float_drop=-1). It also runs the startup bench at code 7, which the regulation
bench's trim picks at tt, so that its regulating stretch compares with the held-code run at the
same code. Extracted pumps, tt:

=====================================================  =======  ========  ========  ========
Figure                                                 own      2 V low   EN-low    start-up
=====================================================  =======  ========  ========  ========
stage: transfer junctions (V)                          0.1410   0.1411    0.1410
stage: clamp junctions (V)                             0.358    0.357     0.357
stage: capacity at 5.0 V (uA)                          59.25    59.26     59.25
stage: MIM (V)                                         4.184    4.184     4.184
stage_skip: transfer junctions in the skip (V)         0.019    0.020     0.020
regulation: transfer junctions at 20 uA (V)            0.1402   0.1403    0.1404    0.1402
regulation: clamp junctions at 20 uA (V)               0.360    0.360     0.360     0.360
regulation: ripple at 20 uA (mV)                       72.7     72.6      71.6      72.9
regulation: efficiency at 20 uA (%)                    45.1     45.1      46.0      45.5
regulation: mean VLCD at 20 uA (V)                     4.969    4.969     4.970     4.970
regulation: trim code picked at 1.8 V and 27 C         7        7         7
enlow: transfer junctions after EN falls (V)           0.056    0.072     0.316
enlow: MIM after EN falls (V)                          4.14     3.79      3.78
enlow: highest 1.8 V node while regulating (V)         1.949    2.006     2.022
=====================================================  =======  ========  ========  ========

The stage, stage_skip and regulation benches give the same junction figures to within a
millivolt from all three starts, and the regulation bench agrees with the start-up run's
regulating stretch at code 7 (0.1402 V, 72.9 mV, 45.5 %). From the EN-low start the ripple is
1.1 mV lower and the efficiency 0.9 points higher; the reason was not traced. With
the latched pair the same check gave 0.198 V from 2 V low against 1.007 V from the bench's own
start on the stage bench. Only enlow depends on its start: it regulates for ten cycles before
EN falls, so the first restore of hold gates started far below their wells still shows after
EN falls and in the highest 1.8 V node (the pulse lines take the restoring charge through the
hold capacitors). A start-up never leaves a hold gate there, so the bench's own start is the
one that counts.

stage_startup from the disabled state gave 1.09, 1.14 and 1.03 V at tt, ss_cold and ff_hot,
worst on W4, against 1.09, 1.13 and 1.03 V with the latched pair. From the EN-low state of the
next section it gives 1.055, 1.110 and 0.995 V, worst on W3 (extracted pumps): a start-up mode
is still missing (see below).

EN-low state
------------

With EN low nothing is pumped, and the wells would otherwise float. The first circuit let them
settle 0.15 to 0.28 V under VDD or a chain node (design review S3), because M1, with its gate
clamped to N1, fed the chain from VDD as a diode. The disabled state is now defined by one line
from clkgen, OFF, and a few small devices:

- OFF is high while EN is low and both LOW13D and LOW24D are high, so it rises only once every
  kick has been low for a settling delay after EN falls, and it falls as soon as EN rises.
  skip_ctrl clears PUMP at once on EN low, so an open phase closes in its usual order first.
- In W1 the node TW1 is pulled to VSS by MNT1 while OFF is high, and otherwise sits on W1
  through MRT1, whose gate is OFF. TW1 drives three PMOS devices in W1: MT1 ties W1 to VDD, MTH1
  ties the hold gate H1 to W1, and MP1 pulls N1 down. When enabled, TW1 is at W1, so none of
  them conducts. With EN low, W1 is at VDD, so MRT1 is off and TW1 costs no current.
- KB, the control of the first gate clamp, is a NAND of KBN and ON, the inverse of OFF, so MS1
  lets go of G1 once OFF is high, and not before N1 has fallen. In X1 the node TX1 works as TW1
  does and drives MG1, which pulls G1 to VDD, so M1 blocks, and MTX1, which ties X1 to VDD.
- W2 to W5 and X2 to X5 stand on floors: a g5v0d10v5 NMOS with drain and gate on VDD and its
  source on the well, so no well falls more than a threshold below VDD. A held well is always
  above that level, so the floors never conduct in operation.
- N1 falls below VSS in the first pumped cycles of a start-up (to -0.78 V at tt on the
  schematic), and N2 to N4 fall further (-0.84 to -1.33 V), so no chain node carries an n+
  diffusion. MP1 is a PMOS for that reason, and it leaves N1 about a threshold above VSS.
- N2 to N4 are not driven. VLCD bleeds through the divider, and N2 to N4 keep their charge after
  EN falls and settle at DC at the floors' level.

The disabled bench (hueboostpump/disabled.py) writes the operating point with EN low, then runs
20 us with the clock running and EN still low, and prints the junction peaks of both. Extracted
pumps, `signoff sim` of each corner, with the schematic's figures in parentheses:

=====================================================  ==============  ==============  ==============
Figure                                                 tt              ss_cold         ff_hot
=====================================================  ==============  ==============  ==============
p+ over its n-well, operating point (mV)               20.2 (0.22)     20.2 (1.39)     0.001 (0.001)
p+ over its n-well, 20 us transient (mV)               20.2 (0.24)     20.2 (1.41)     0.063 (0.128)
Substrate over a pump n-well (V)                       -1.264          -0.910          -1.560
N1 (V)                                                 0.727           0.892           0.611
W2, floor (V)                                          1.342           0.994           1.671
Supply current, clock running (uA)                     1.43            1.13            6.02
=====================================================  ==============  ==============  ==============

W1, X1 and G1 sit on VDD and N1 well below every floor, but N2 to N4 float, each between wells
whose floors differ by up to 30 mV because each floor settles where its device's subthreshold
current meets its own well's leakage. Each node settles a few mV over the lowest of its wells:
on the extracted pumps N3 stands 20 mV over X4 at tt and ss_cold. A node tied to its well, such
as VDD in W1, reads its tie's drop of under a microvolt. None of these is reverse biased in the
strict sense, so the row disabled_junctions (at most 0 V) stays listed, against 0.15 to 0.28 V
before. A state in which N2 to N4 are driven below their wells as well is not built (see
Attempts on the EN-low state). Most of the supply current is the clock running through clkgen
and the kit cells' leakage; the pumps' static current with EN low is under a nanoampere.

These figures are taken from the DC operating point with EN low and a 20 us transient from it.
A part that has been regulating does not reach that point while EN is low. N2 to N4, the held
wells W2 to W5 and the hold gates H2 to H5 keep the charge of the last pumped cycle, while VLCD
runs down through the load and the divider. The reenable bench regulates at 20 uA and code 8,
drops EN, empties VLCD through a bench resistor with the load on and raises EN again 20 us
after it fell (see Device and capacitor ratings, Measurement). Extracted pumps, `signoff sim`
of each corner:

=====================================================  =======  =======  =======
Figure                                                 tt       ss_cold  ff_hot
=====================================================  =======  =======  =======
p+ over a transfer well while EN is low (V)            0.044    0.084    0.059
p+ over a clamp well while EN is low (V)               0.51     0.65     0.42
N2, N3, N4 when EN rises (V)                           1.77,    2.04,    1.72,
                                                       3.39,    3.07,    3.50,
                                                       3.34     3.53     3.21
W4 and H4 when EN rises (V)                            5.77     5.37     6.00
VLCD when EN rises (uV)                                39       33       47
p+ over a transfer well, EN rising to 4.5 V (V)        0.83     0.81     0.83
p+ over a clamp well, EN rising to 4.5 V (V)           1.01     1.09     0.93
EN rising to VLCD at 4.5 V (us)                        13.8     48.2     9.0
Largest g5v0d10v5 gate voltage (V)                     6.97     6.12     7.38
=====================================================  =======  =======  =======

While EN is low the clamp-well figure is G5 over X5 (G4 over X4 as EN falls at ff_hot). X5
follows the higher of N4 and VLCD through its well pair, and G5, which MS5 no longer holds once
N4 is above VLCD, stays up as VLCD runs down. After the rise the gate kicks take G5 down while
W4 and H4 are still near 6 V, which puts up to 7.38 V on MRH4 (rows reenable_hv_gate and
reenable_mim_voltage, listed). The start-up from this state takes 48.2 us to 4.5 V at ss_cold,
against 38.7 us from the disabled operating point, and the transfer junctions see 0.81 to
0.83 V, against 1.00 to 1.11 V in stage_startup. A disabled state in which the chain, its wells
and hold gates are brought down in order is not built.

After EN falls from regulation (enlow, code 0, no load), the transfer-well figure is 0.087 V at
tt on the schematic, TW1 over W1 for about 0.1 ns as OFF's rising edge couples through MRT1 and
MNT1 into the small node, against 0.057 V (H2 over W2) before the change. On the extracted pumps
at ff_hot it is 0.047 V against 0.032 V, and the clamp-well figure, 0.28 V under G4, is
unchanged (design review E3). stage_startup from the new disabled state gives 1.081 V at
tt on the schematic, against 1.158 V from the old one, and reaches 4.5 V in 12.71 us against
12.90 us.

Figures
-------

The table gives the highest p+ node in a well minus the well, from `signoff sim` of each bench
with the extracted pumps.

=====================================================  =======  =======  =======
Figure (V)                                             tt       ss_cold  ff_hot
=====================================================  =======  =======  =======
Full duty, stage bench, W1 to W5 (junction_max_v)      0.136    0.133    0.159
Full duty, latched restore pair, previous landing      1.007    1.081    0.934
Full duty, first circuit, 5 units, schematic           0.865    0.779    0.868
Regulating at 20 uA, regulation bench                  0.135    0.132    0.263
Start-up, stage_startup (junction_max_v)               1.055    1.110    0.995
Clamp wells X1 to X5, stage (clamp_junction_max_v)     0.354    0.285    0.420
Clamp wells, start-up (clamp_junction_max_v)           0.710    0.706    0.683
=====================================================  =======  =======  =======

What remains is the following:

- Start-up. The first kick lifts each node faster than a hold switch can lift its well, and
  while the drive exceeds the kick, the upstream node's kicked level is above a well held at
  the downstream node's peak. Upstream hold switches, a start-up mode until READY and wider
  switches took the figure from 1.155 to 1.04 V at tt at best (Attempts on the start-up
  junctions). A slower first kick is next (design review D1).
- In regulation the chain nodes stay within about 0.02 V of their wells, but the hold gates
  H1 and H3 rise up to 0.14 V at tt and 0.26 V at ff_hot above their wells (regulation bench;
  D2 is one way this happens). At full duty each node still leads its well on its own kick
  edge.
- The gate clamp wells in auxpump still use cross-coupled pairs, 16/0.5 um, and are forward
  biased by 0.29 to 0.42 V at full duty (case V7, see Gate clamp wells).
- With EN low N2 to N4 float and settle at their wells' level, within 1.4 mV at ss_cold on the
  schematic, in the DC operating point. After regulating, the chain, the held wells and the
  hold gates keep their charge while VLCD runs down, and EN rising again after that
  overstresses MRH4 (see EN-low state).

Holding the peak costs body effect during the transfer. With the first circuit's five CK units
the pump carried 20.0 uA at ss_cold against 24.9 uA with the cross-coupled wells. Seven units
give 29.9 uA with 20/0.5 um gate clamps and 28.2 uA with the present 80/0.5 um clamps on the
schematic from the hand-set state (see Gate drive of the main pump). With the driven restore
the stage bench gives 28.4 uA at ss_cold on the extracted pumps (31.5 uA with the latched
pair, whose wells followed their nodes and passed part of the charge through the junctions).
