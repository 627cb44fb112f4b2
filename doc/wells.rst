Well bias of the main pump
==========================

Each transfer device Mk sits in its own n-well Wk. Over one cycle the highest level either
terminal of Mk reaches is the peak of its downstream node, so we hold each well at that peak:
W1 at N1's, W2 at N2's, W3 at N3's, and W4 and W5 (Mr) at N4's, because Mr's downstream side is
the static VLCD. The first circuit's cross-coupled well pairs acted only once their terminals
differed by a threshold and forward biased every junction on the kick edges. Started by hand
with every hold gate on its well, the held wells cut that by a factor of four to five in
regulation. A real start-up does not reach that state, though: the restore pair latches with
every hold switch on, and the part then regulates with every transfer junction forward biased
by about 1 V (see Starting state).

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

Starting state
--------------

The restore pair of each well is cross-coupled, so it has two stable states: Hk on the well
with Pk a line swing below it between pulses, as intended, or Pk on the well with Hk far below
it and the hold switch always on. A start-up from EN low reaches the second. With EN low every
Hk, Pk and Wk settles at its node's EN-low level (1.68, 1.37, 0.97, 0.58 and 0.25 V for W1 to
W5 at tt). When the pump starts, each well rises with its node's kicks, MRPk ties Pk to the
rising well, and nothing lifts Hk, which stays within 0.3 V of its EN-low level for the whole
run. In the startup bench at tt, H5 sits at 0.52 V while W5 regulates at about 4.1 V.

With its hold switch on, each well follows its downstream node down on every falling kick, and
the next upstream kick rises about 1 V above it. The part regulates in that state with the
transfer junctions conducting on every pumped cycle. The benches used to start from an .ic with
every Hk and Pk on its well, the other state, which no start-up reaches (design review S6).

We now run every bench from the state a start-up reaches:

- The startup bench (whole circuit, code 8, 20 uA) starts from the disabled operating point,
  pauses when READY first rises, and runs on 11.2 us. From 1 us after READY it prints the mean
  VLCD, ripple, efficiency and pumped duty over whole skip cycles, the junction peaks, and each
  hold gate's and restore node's offset from its well where its hold pulse line has been high
  for at least 20 ns. CI runs it at ss_cold, where the rows startup_regulating_junctions and
  startup_hold_gates hold its figures; `make startup-regulation` runs tt and ff_hot. The row
  on floating gates holds the hold gates only, because each restore node is meant to sit a
  line swing below its well between pulses; its offset is printed beside them.
- stage_startup starts from the operating point with PUMP held low and releases PUMP 10 ns
  after a CLK rising edge, as skip_ctrl would, instead of `tran ... uic` with every node at
  0 V under a full VDD.
- stage and stage_skip (benches/full_duty_start.inc) and the held-code runs of regulation and
  enlow (circuit.initial_conditions) start every Hk at its EN-low level, taken as VDD (6 - k)/5,
  and every Pk on its well. The bench parameter float_drop starts both that far below the well
  instead.

Start-up into regulation, from the startup bench (ss_cold from `signoff run` in .ci/run, tt and
ff_hot from `make startup-regulation`; extracted pumps, code 8):

=====================================================  =======  =======  =======
Figure                                                 tt       ss_cold  ff_hot
=====================================================  =======  =======  =======
EN to 4.5 V (us)                                       12.87    23.49    9.46
READY after EN (us)                                    15.96    30.17    11.36
Mean VLCD, regulating (V)                              4.986    4.986    5.025
Ripple, regulating (mV)                                124.1    74.5     173.8
Efficiency, regulating (%)                             34.2     40.9     30.2
Pumped cycles, regulating (%)                          50.0     64.7     37.5
Transfer junctions, regulating (V)                     1.020    1.096    0.936
Clamp junctions, regulating (V)                        0.349    0.287    0.509
Lowest hold gate offset from its well (V)              -4.53    -4.57    -4.13
Lowest restore node offset from its well (V)           -0.15    -0.10    -0.20
=====================================================  =======  =======  =======

stage_startup before and after the change of start, extracted pumps (before: `signoff run` of
the previous landing; after: `signoff sim` of each corner on this circuit):

=====================================================  ==================  ==================
Figure (V), tt / ss_cold / ff_hot                      uic, all nodes 0 V  disabled state
=====================================================  ==================  ==================
Transfer junctions (junction_max_v)                    1.51 / 1.41 / 1.62  1.09 / 1.13 / 1.03
g5v0d10v5 gate to any terminal (hv_gate_max_v)         3.98 / 4.71 / 4.22  6.52 / 6.24 / 6.37
MIM (mim_max_v)                                        4.21 / 4.95 / 4.24  5.10 / 5.02 / 5.16
=====================================================  ==================  ==================

The uic start put W1 a whole VDD below M1's source at t = 0, which was most of its figure. From
the disabled state the worst junction is on W4 at every corner, and two ratings now fail: H5
stays at its EN-low level while P5 rises with W5, which puts 6.24 to 6.52 V on MRH5's gate
over its drain, and CP4 or CP5 carries 5.02 to 5.16 V.

Is the bench state the one a start-up reaches?
----------------------------------------------

`make reachable` runs each steady-state bench at tt three ways: from its own start, with every
Hk and Pk 2 V below its well (float_drop=2), and from the former hand-set state with both on
the well (float_drop=0). It also runs the startup bench at code 7, which the regulation
bench's trim picks at tt, so that its regulating stretch compares with the held-code run at the
same code. Extracted pumps, tt:

=====================================================  =======  ========  =========  ========
Figure                                                 own      2 V low   hand-set   start-up
=====================================================  =======  ========  =========  ========
stage: transfer junctions (V)                          1.007    0.198     0.196
stage: clamp junctions (V)                             0.352    0.357     0.356
stage: capacity at 5.0 V (uA)                          55.3     59.3      59.3
stage: MIM (V)                                         5.49     4.64      4.65
stage_skip: transfer junctions in the skip (V)         0.857    2.3e-5    2.5e-5
regulation: transfer junctions at 20 uA (V)            1.022    0.928     0.213      1.020
regulation: clamp junctions at 20 uA (V)               0.352    0.355     0.358      0.353
regulation: ripple at 20 uA (mV)                       105.9    72.9      71.4       131.9
regulation: efficiency at 20 uA (%)                    35.9     42.8      45.2       34.6
regulation: mean VLCD at 20 uA (V)                     4.977    4.968     5.009      4.963
regulation: trim code picked at 1.8 V and 27 C         7        7         8          7
enlow: junctions after EN falls (V)                    0.780    0.861     0.423
enlow: MIM after EN falls (V)                          4.00     3.96      5.44
=====================================================  =======  ========  =========  ========

The figures are not the same from every start, so the present circuit fails the test that its
benches are meant to pass once the well bias has one stable state. With every floating node
2 V below its well, the stage bench falls into the hand-set state, because the restore pulse
pulls Pk down and MRHk then restores Hk before MRPk can tie Pk back to the well. Only a hold
gate far below its well, as a start-up leaves it, keeps the pair latched. In the regulation
bench the 2 V start latches every pair too (0.85 to 0.93 V on every transfer well), but a hold
gate 2 V below its well turns its switch off for part of each cycle, so ripple and efficiency
land between the two states.

The benches' own start reproduces the start-up run's regulating stretch at the same code: the
junctions agree within 3 mV and the efficiency within 1.3 points. The ripple is 106 mV in the
held-code run and 132 mV over the 10 us after READY, where VLCD is still 14 mV lower on
average; both miss 100 mV. The regulation bench's figures are therefore those of the state the
part runs in, and the rows ripple (tt and ff_hot) and efficiency (ff_hot) miss there.

Figures
-------

The table gives the highest p+ node in a well minus the well, from `signoff run` in .ci/run on a
clean clone with the extracted pumps, in the state a start-up reaches. The hand-set figures are
from the same bench in the previous landing's run.

=====================================================  =======  =======  =======
Figure (V)                                             tt       ss_cold  ff_hot
=====================================================  =======  =======  =======
Full duty, stage bench, W1 to W5 (junction_max_v)      1.007    1.081    0.934
Full duty, hand-set state                              0.196    0.152    0.227
Full duty, first circuit, 5 units, schematic           0.865    0.779    0.868
Start-up, stage_startup (junction_max_v)               1.091    1.130    1.029
Clamp wells X1 to X5, stage (clamp_junction_max_v)     0.352    0.300    0.415
Clamp wells, start-up (clamp_junction_max_v)           0.694    0.753    0.680
=====================================================  =======  =======  =======

What remains is the following:

- The restore pair must lose its second stable state. Ways to do that are a restore that cannot
  latch (a gate returned to its well each cycle by a device whose own gate is driven), hold
  gates reset onto their wells while EN is low, or a start-up mode. None is built.
- Start-up is not solved either way. While the drive exceeds the kick, the upstream node's
  kicked level is above a well held at the downstream node's peak. A start-up mode in which
  each well follows its upstream node until VLCD is up, for example until READY rises, is the
  fix the review found (case V1), and it is not built.
- From the hand-set state the wells lagged their nodes by about 60 mV on the kick edge, and the
  floating Pk returned to the level the well had before it drooped, by up to 0.1 V.
- The gate clamp wells in auxpump still use cross-coupled pairs, now 16/0.5 um, and are forward
  biased by 0.30 to 0.42 V at full duty (case V7, see Gate clamp wells).
- With EN low the wells float, and W1 is not tied to VDD (cases V6 and S3).

Holding the peak costs body effect during the transfer. With the first circuit's five CK units
the pump carried 20.0 uA at ss_cold against 24.9 uA with the cross-coupled wells. Seven units
give 29.9 uA with 20/0.5 um gate clamps and 28.2 uA with the present 80/0.5 um clamps on the
schematic from the hand-set state (see Gate drive of the main pump). In the state a start-up
reaches the wells follow their nodes and the stage bench gives 31.5 uA at ss_cold, partly
through the conducting junctions.
