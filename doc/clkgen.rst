Clock generator
===============

The clock generator turns the 5 MHz CLK into the four kicks K1 to K4, the active-low gate lines
KAN and KBN, the comparator strobe STRB and the skip_ctrl clock CKREG. Every edge follows a CLK
edge through a chain of handshakes, and no edge waits on a long delay, so each phase ends at the
CLK edge that closes it at every corner. Phase 1 is K1, K3 high with KAN low, and phase 2 is K2,
K4 high with KBN low.

=======  =====  ==================================================================
Port     Dir    Function
=======  =====  ==================================================================
VDD      inout  supply, 1.62 to 1.98 V
VSS      inout  ground
CLK      in     5 MHz clock, high half runs phase 1
EN       in     enable, gates STRB and OFF
PUMP     in     decision registered by skip_ctrl at CKREG
STRB     out    comparator clock, high evaluates
CKREG    out    skip_ctrl clock, rises after the comparator decision
K1..K4   out    bottom plates of the kick capacitors, 0 to VDD
KAN      out    gate line of M2, M4, active low, idles high
KBN      out    gate line of M1, M3, Mr, active low, idles high
WAN      out    well hold pulse for W1, W3, active low, from ENA until KAN falls
WBN      out    well hold pulse for W2, W4, W5, active low, from ENB until KBN falls
OFF      out    high while EN is low and every kick has settled low; sets the EN-low state
ON       out    inverse of OFF, for the KB gate in auxpump
=======  =====  ==================================================================

The two well lines are described in Well bias of the main pump. They are made by nand2 cells
outside the handshake chain and load none of its sensing nodes.

Handshake structure
-------------------

Two enables start the phases. ENA is CLK and SEEN and PUMP, where SEEN is CKREG delayed until
PUMP has settled after its flop. ENB is the inverse of CLK and PUMP and LOW13D, where LOW13D says
that K1 and K3 have been low for a dead time. PUMP is registered once per cycle and only starts
a phase, so a cycle whose phase 1 ran always runs phase 2, and a skipped cycle leaves every kick
low and both gate lines high.

Each phase then closes its own loop through sensing cells on the driver outputs:

- The kick driver input is ENA or KAN sensed low (an or2b with KAN on its inverted input). The
  kick rises when ENA rises.
- KAN falls when ENA is high and K1, K3 have been sensed high for a settling delay.
- When ENA falls, KAN rises at once. The kick then falls only after KAN has been sensed high
  for a settling delay, which releases the or2b.

Phase 2 is the same circuit on ENB, K2, K4 and KBN. STRB is CLK and LOW24D and EN, where LOW24D
says that K2 and K4 have been low for a settling delay. KBN has risen before K2 and K4 fall, so
STRB needs no separate sense of KBN. CKREG is the un-gated strobe condition delayed by about
5 ns, so it keeps toggling with EN low, and it leaves through inv_2 so that the skip_ctrl flops
get a fast clock edge. STRB and CKREG fall with CLK.

After CLK rises the order is: KBN rises, K2 and K4 fall, STRB rises, CKREG rises, PUMP settles,
K1 and K3 rise, KAN falls. After CLK falls it is: KAN rises, K1 and K3 fall, a dead time, K2 and
K4 rise, KBN falls. With EN low, skip_ctrl clears PUMP, so an open phase closes in the same order
and no new one starts, and STRB stays low while CKREG runs on.

OFF is an and3b_1 of EN (inverted input), LOW13D and LOW24D, so it rises a settling delay after
the last kick of an open phase has fallen, and falls as soon as EN rises. It sets the pumps'
EN-low state (see EN-low state in Well bias of the main pump), and an inv_1 gives its inverse ON
for the KB gate in auxpump. OFF is not a sensing node of the
handshake, but it loads LOW13D and LOW24D with one cell input each.

Delay elements
--------------

The settling and dead-time delays are not std-cell delay gates, which give only 0.45 ns each at
tt. Each delay element is a minimum PMOS and a 0.42 um wide long-channel NMOS driving an NMOS
gate capacitor, restored by inv_1. The long NMOS stays on, gate at VDD, and a minimum NMOS above
it takes the input, because a switched long gate dumped its channel charge on the capacitor node
and drove it 0.45 V below ground and 0.13 V above VDD at ff_hot. A dummy long gate on the input
keeps the load on the driving cell. The slow edge is the one that asserts the sensed condition,
and the release edge takes about 0.5 ns. These elements slow down by only about 1.3 times from
tt to ss_cold, while the kick edges and cells slow by about 1.5 times, which is why the margins
below are tightest at ff_hot.

==============  =======================  ============  =================================
Element         Pull-down / cap (um)     Delay at tt   Use
==============  =======================  ============  =================================
DREG            0.42/4.4, 2.6 x 2.6      4.9 ns        STRB to CKREG
D13, D24H       0.42/4.4, 2 x 2          3.3 ns        kick high to gate line open
D13L            0.42/4.4, 2 x 2          3.3 ns        dead time before K2, K4
D24, DSEEN      0.42/3.3, 2 x 2          2.5 ns        K2, K4 settle; PUMP settles
DKAN, DKBN      0.42/3.3, 2 x 2          2.5 ns        gate line high to kick fall
==============  =======================  ============  =================================

The delays in this table were measured on the earlier element, with a switched long gate and
pull-downs 10 % shorter. On a copy of the stage bench at tt with waveforms saved, the present
element moved the handshake delays by less than 0.3 ns.

Drivers
-------

Each kick has its own final inverter of pfet_01v8 30/0.15 um in six fingers and nfet_01v8
12/0.15 um in four fingers. Into the seven CK units (12.7 pF plus 0.25 pF) the kick edge takes
5.4 ns at tt, 7.9 ns at ss_cold and 4.4 ns at ff_hot (edge_k_ns), and the transfer windows stay
above 50 ns at ss_cold. With the first circuit's five units it took 3.9 ns at tt. The P and N
gates have separate skewed predrivers. The PMOS gate predriver pulls up with 4 um and down with
1 um, and the NMOS gate predriver pulls down with 2 um and up with 0.6 um, so each final device
turns off before the other turns on. The supply charge of a pumped cycle is within 2 to 3 % of
C V on the kick and gate line loads, so shoot-through is small.

KAN is driven by 10/0.15 um PMOS and 4/0.15 um NMOS, and KBN by 14/0.15 um and 6/0.15 um,
giving 1.8 to 4 ns edges into 2.1 pF and 3.1 pF. While a line is high, the gates on it follow their
chain nodes up through the clamps, and Ca or Cb pushes about 2.3 pC into the line at ff_hot. A
hold PMOS on each line (MHKAN, MHKBN), on from the line's rise until its phase enable rises,
returns that charge to VDD. At 60/0.15 um it held KAN at 2.14 V instead of 2.53 V while
regulating at ff_hot with the 20/0.5 um gate clamps (enlow). The 80/0.5 um clamps bring the
gates up faster and return the charge in a sharper pulse, and KAN then reached 2.22 V, so the
hold devices are 120/0.15 um. The highest 1.8 V node while regulating at ff_hot is then KBN at
2.12 V (enlow at ff_hot, signoff sim, schematic). The stronger hold also keeps the lines from
riding up with the gates, which adds about 0.02 V to the reverse drive (see Gate drive of the
main pump). With it, clkgen_timing gives dead_min_ns of 0.37, 1.37 and 0.35 ns at tt, ss_cold
and ff_hot (signoff sim, schematic).

The block has 242 transistors: 172 in 32 sky130_fd_sc_hd cells and 70 drawn devices.

Timing bench
------------

benches/clkgen_timing.sp drives CLK through 200 Ohm with 1 ns edges and EN through 1 kOhm, and
loads each kick with 12.7 pF plus 0.68 pF, KAN with 2.1 pF, KBN with 3.1 pF, WAN with 0.5 pF,
WBN with 0.7 pF, STRB with 30 fF and CKREG with 20 fF. The
pump loads are those of the extracted pumps with 22 um Ca and Cb (see Pump layouts). PUMP comes from a dfrtp_1 clocked by CKREG, whose D input follows a pattern of
pumped, pumped, skipped, pumped, pumped and skipped cycles. The edge order figures are measured
in cycle 4 (pumped after pumped), and the falling-edge chain also in cycle 3 (pumped after
skipped). dead_min_ns is the smallest of all order margins in both cycles, and each window is the
shorter of the two. Every figure is positive when the order is right.

The figures below come from the clkgen_timing runs of `signoff run` in .ci/run on a clean clone,
on the schematic netlist. A run takes about 6 s of CPU time.

=========================  ======  =======  ======  ==============
Figure                     tt      ss_cold  ff_hot  Target
=========================  ======  =======  ======  ==============
kbn_to_k24_ns              3.27    5.14     2.69    above 0
k24_to_strb_ns             1.78    4.10     1.08    above 0
strb_to_ckreg_ns           4.92    6.95     4.26    decision time
dead_rise_ns               9.98    15.88    8.03    above 0
k13_to_kan_ns              0.24    1.35     0.29    above 0
window1_ns                 74.6    62.3     78.6    50 at ss_cold
kan_to_k13_ns              3.25    4.72     2.57    above 0
dead_fall_ns               2.94    6.04     2.09    above 0
k24_to_kbn_ns              0.42    1.68     0.30    above 0
window2_ns                 81.0    71.9     84.3    50 at ss_cold
dead_min_ns                0.24    1.30     0.21    above 0
skip_kick_max_v            0.0     0.0      0.0001  about 0
edge_k_ns                  5.57    8.16     4.49
=========================  ======  =======  ======  ==============

The slower kick edges of the seven CK units cut the margin between a kick finishing its rise
and its gate line opening (k13_to_kan_ns, k24_to_kbn_ns) from about 1.45 ns to 0.42 ns at tt
and 0.34 ns at ff_hot, and the loads of the drawn pumps to 0.31 ns at tt and 0.33 ns at ff_hot.
The hold pulses, which now start from HIGH13 and HIGH24 through a nand3 input, add load to
those nodes, and OFF adds a cell input to LOW13D and LOW24D. Before OFF the margins were 0.33 ns
at tt and 0.23 ns at ff_hot; the runs of this table give 0.24 and 0.21 ns. Loading LOW13 and
LOW24 instead gave 0.22 ns at tt, and a nor2 pair of its own on the kicks 0.19 ns (signoff sim,
schematic), which shows how much this race moves with a few femtofarads anywhere near it.

These kick-to-gate-line margins, in the cycle after a pumped cycle or the one after a skip,
set dead_min_ns at tt and ff_hot, and each is a race and not a causal order. The
kick is "finished" when it passes 0.9 VDD, but nothing senses that level. xhigh13 (and2_1)
senses K1 and K3 at its own switching threshold, about halfway up, D13 delays that by about
3.3 ns, and xopena (and2_2) and the KAN final NMOS then pull KAN down. The kick's rise from
the and2's threshold to 0.9 VDD runs in parallel with that chain, so the order holds only
while the delay element, the two cells and the line driver take longer than the top half of
the kick edge. dead_min_ns is 0.24, 1.30 and 0.21 ns at tt, ss_cold and ff_hot, so the chain
gains on the kick edge at the slow corner and loses at the fast one. K2, K4 and KBN have the
same race through xhigh24 and D24H. A causal order would sense the
kicks near the top of their swing, for example with a skewed inverter in place of the and2
inputs.

Simulation notes
----------------

- The bench uses Gear integration. With trapezoidal steps near the 1 ns step limit the edge
  times came out up to 0.4 ns off a 0.1 ns reference.
- With a slow CKREG edge (about 1.5 ns, straight from a delay element) the dfrtp flop missed
  captures at a 1 ns step limit, because its latch resolved within one large step. The inv_2
  output stage on CKREG removed this, and the same applies to the skip_ctrl flops in the full
  circuit.
