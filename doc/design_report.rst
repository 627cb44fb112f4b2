Design report
=============

hueboostpump follows the two-pump gate-boosted generator of New Bias Voltage Generators for
TFT-LCD's Drivers (IEICE Transactions on Electronics, vol. E83-C, no. 10, section 2): an
auxiliary pump with small capacitors Ca and Cb drives the gates of the main pump's PMOS
transfer devices and rectifying device, so that they conduct in the non-saturation region and
lose no threshold per stage, while a Dickson main pump with large kick capacitors CK carries the
load. The published generator is a ten-stage positive pump on a high-voltage process (section 3,
Table 1: abs(VTO) of 0.40 V, 400 Å gate oxide), unregulated, with CK of thousands of pF for mA
loads. We build a four-stage pump on SKY130 from a 1.62 to 1.98 V supply that regulates 5.0 V
for up to 20 uA by skipping whole clock cycles. This note gives each change from the published
form with its reason, then the well junctions through every mode of operation and the ratings
of every device and capacitor at 1.98 V, with the figures of the runs that show them.

Every figure here comes from ngspice with mainpump and auxpump simulated from their extracted
layouts (Magic, capacitance only, see Pump layouts) and the other blocks from their schematic
netlists. Unless a line says otherwise, a figure comes from `signoff run
signoff/hueboostpump.toml` in .ci/run on a clean clone. A figure marked schematic comes from an
earlier run on the schematic pumps, with 18 um Ca and Cb and estimated wire loads.

Changes from the published form
-------------------------------

.. list-table::
   :header-rows: 1
   :widths: 14 26 26 34

   * - Item
     - Published form
     - hueboostpump
     - Reason
   * - Stages
     - ten stages and Mr, output about (n + 1)(VDD - VDS), its equation (1)
     - four stages and Mr
     - Equation (1) with n = 4 gives 8.1 V at 1.62 V, which leaves 3.1 V of headroom at
       5.0 V. The stage bench's 28.2 uA at ss_cold (schematic) puts the output resistance near
       110 kOhm.
       Three stages would give 6.5 V open circuit and about four fifths of that resistance,
       so about 17 uA at 5.0 V (an estimate scaled from that run), short of the 26.1 uA
       needed. Five would cost a fifth more input charge for every output charge. The ideal
       efficiency is VLCD / 5 VDD, 61.7 % at 1.62 V and 50.5 % at 1.98 V
   * - Transfer and clamp devices
     - high-voltage PMOS, abs(VTO) 0.40 V
     - pfet_g5v0d10v5, 40/0.5 um (transfer) and 80/0.5 um (gate clamps), each in its own
       n-well
     - The highest node is N4, whose peak, held in W4, reaches about 5.5 V at ff_hot. No
       drain-source voltage passes 6.6 V, inside the 10.5 V rating, but in the state that a
       start-up reaches a hold gate left at its EN-low level puts up to 6.52 V on the gate
       of MRH5, beyond the 5.5 V rating (below). Their abs(Vt) of about 1.17 V at ss_cold
       against a 1.62 V kick is the reason for the gate drive and the held wells
   * - Kick capacitors
     - CK of 3,000 to 9,000 pF, Ca about 35 pF, for loads of several mA
     - CK of seven 30 x 30 um cap_mim_m3_1 units a node (12.7 pF), Ca and Cb 22 x 22 um
       (0.97 pF each, 4.9 pF in all against 50.8 pF of CK)
     - Capacity scales with CK, and seven units carry 31.5 uA at 5.0 V at ss_cold against
       the 26.1 uA that 80 % duty at 20 uA needs, partly through conducting well junctions
       (29.1 uA from the hand-set state with every hold gate on its well). Ca and Cb grew
       from 18 um when the drawn clamps were found to take gate swing (see Pump layouts). The MIM's top plate is on the
       chain node and its bottom plate, which has the larger parasitic to substrate, on the
       kick driver
   * - Gate drive
     - charge pump 1 kicks the gates by VDD through Ca and Cb
     - bootstrapped gate: a clamp MSk holds Gk at the downstream node while Mk blocks and
       through that node's fall, then the falling KAN or KBN edge kicks Gk 0.94 VDD further
       down. The clamp is controlled by the upstream node (KB for M1)
     - A plain VDD kick with a one-way clamp leaves the gate only about 0.9 VDD below the
       drain's blocking peak, which is no better than a diode Dickson at 1.62 V. The clamp
       still lets go up to 0.9 V above the node at ss_cold, and dead-time clamps that fixed it
       conducted through the transfer at light load and were taken out. See Gate drive of the
       main pump
   * - Well bias
     - the parasitic bipolar transistors are said to stay reverse biased (section 4, Fig. 12)
     - each transfer device's n-well is held at its downstream node's peak by a pulsed hold
       switch and a 0.45 pF reservoir, and its gate is returned to the well after every pulse
       by a device driven from the next transfer gate line; the clamp wells follow the higher
       of their two chain nodes through a cross-coupled pair
     - The kit's pfet_g5v0d10v5 passes 10 uA at 0.86 V of forward bias and has no vertical
       PNP, so the substrate current of a forward-biased junction is not simulated at all. The
       first circuit's cross-coupled wells were forward biased by 0.78 to 0.87 V, and the held
       wells are by 0.13 to 0.16 V at full duty and by 1.00 to 1.11 V from the disabled state.
       See Well bias of the main pump
   * - Clocks and regulation
     - four clock phases of VDD amplitude, free running
     - clkgen makes the four phases from one 5 MHz CLK by handshakes of sky130_fd_sc_hd cells,
       and skip_ctrl pumps or skips each whole cycle on the StrongARM's decision against a
       trimmed res_high_po divider
     - A regulated 5.0 V within 1.5 % needs a loop, and skipping whole cycles keeps the kick
       order of a pumped cycle intact. See Clock generator

Well junctions
--------------

A p+/n-well junction of a pfet_g5v0d10v5 in the kit's BSIM4 model passes 3.7 nA at 0.58 V of
forward bias, 10.4 uA at 0.86 V and 411 uA at 1.0 V for one 40/0.5 um device, and the model has
no vertical PNP, so the share of that current that would go to the substrate is not simulated.
The benches therefore print the highest p+ node of each well over the well, and the rows hold
it at or below 0 V. Magic extracts each n-well's capacitance to the substrate but no diode, so
the benches print each well's lowest voltage against VSS instead (well_substrate_peak_v).

The table gives the highest forward bias of any p+ node over its well, transfer-device wells
W1 to W5 and gate-clamp wells X1 to X5 apart, in each mode of operation. A positive figure is a
forward-biased junction. Every steady-state bench starts in the state that a start-up from EN
low reaches (see Well bias of the main pump, Starting state), and the row with the latched
restore pair of the previous landing is kept for comparison. The figures are from `signoff sim`
of each bench with the extracted pumps.

.. list-table::
   :header-rows: 1
   :widths: 28 22 25 25

   * - Mode
     - Run
     - Transfer wells, V (tt / ss_cold / ff_hot)
     - Clamp wells, V (tt / ss_cold / ff_hot)
   * - Start-up of the whole circuit at 20 uA, EN to 4.5 V
     - startup (signoff sim, each corner)
     - 1.05 / 1.11 / 0.99
     - 0.71 / 0.70 / 0.68
   * - Start-up from the disabled operating point, full duty
     - stage_startup
     - 1.06 / 1.11 / 1.00
     - 0.71 / 0.71 / 0.68
   * - Regulating at 20 uA after that start-up, the last 10 us
     - startup (signoff sim, each corner)
     - 0.135 / 0.132 / 0.204
     - 0.35 / 0.31 / 0.42
   * - Regulating at 20 uA, skips included
     - regulation
     - 0.135 / 0.132 / 0.263
     - 0.36 / 0.31 / 0.42
   * - Pumping at full duty, VLCD at 5.0 V
     - stage
     - 0.136 / 0.133 / 0.159
     - 0.35 / 0.28 / 0.42
   * - The same with the latched restore pair
     - stage, signoff run of the previous landing
     - 1.007 / 1.081 / 0.934
     - 0.35 / 0.30 / 0.42
   * - A skip of 30 cycles
     - stage_skip (make reachable, tt only)
     - 0.019
     - 0.06
   * - EN falling after regulation, code 0, no load
     - enlow (ff_hot only)
     - 0.047
     - 0.28
   * - EN low, operating point and 20 us of clock
     - disabled
     - 0.002 / 0.004 / 0.0001
     - 0.020 / 0.020 / 0.00005
   * - EN low for 20 us after regulating at 20 uA, VLCD emptied
     - reenable
     - 0.044 / 0.084 / 0.059
     - 0.51 / 0.65 / 0.42
   * - EN rising again after that, to VLCD at 4.5 V
     - reenable
     - 0.83 / 0.81 / 0.83
     - 1.01 / 1.09 / 0.93
   * - EN rising again 1 us after it fell
     - the design review's deck (schematic, ff_hot only, not a project bench)
     - 0.78 (first kick, N1 over W1)
     - 0.37 (VDD over X1 for about 1 ns)

The specification asks that every well junction stay reverse biased through start-up, pumping,
skipping and EN falling. The design does not meet that, and the rows stage_junctions,
clamp_junctions, startup_junctions and startup_regulating_junctions stand unmet in
signoff/pending with these figures:

- The held wells lag their nodes by 0.13 to 0.16 V on the kick edge at full duty. In
  regulation the chain nodes stay within about 0.02 V of their wells, but the hold gates rise
  up to 0.13 V at tt and 0.26 V at ff_hot above theirs (Design review, D2). Three attempts on a well bias with one stable state are
  recorded (Attempts on a well bias with one stable state), and three on the held wells before
  it (Attempts on the well bias).
- The gate-clamp wells follow the higher of their two chain nodes through cross-coupled pairs,
  which act only past a threshold. Widening the pairs and the clamps halved the figure, and
  holding the clamp wells with the transfer wells cost a quarter of the capacity (Attempts on
  the gate clamp wells).
- At start-up the held wells have no start-up mode. The first kick lifts each node faster than
  its hold switch lifts the well, and while the drive exceeds the kick, the upstream node's
  kicked level is above a well held at the downstream peak. Three recorded attempts (Attempts
  on the start-up junctions) reached 1.04 V at tt at best; a slower first kick is next (Design
  review, D1).
- With EN low W1 and X1 are tied to VDD and the other wells stand on floors a threshold below
  VDD, but N2 to N4 float and settle up to 20 mV over the lowest of their wells in the DC
  operating point (row disabled_junctions, Well bias of the main pump, EN-low state). A part
  that has been regulating does not reach that point while EN is low: the chain and the held
  wells keep their charge, and as VLCD runs down, G5 stands up to 0.65 V over X5. EN rising
  again after VLCD has emptied starts the pump from that state (reenable, no row), and EN
  rising 1 us after it fell is run only on the design review's deck (Design review, E2 and
  E5).

Extrapolated along the slope between the kit model's 3.7 nA at 0.58 V and 10.4 uA at 0.86 V,
one 40/0.5 um device passes about 1 pA at 0.3 V, against 10 uA at the 0.86 V of the first
circuit. That is an estimate, not a run, and the rows ask for 0 V, so they stay open.

Ratings at 1.98 V
-----------------

The ratings come from the SkyWater SKY130 PDK documentation, chapter Device Details, because
the kit installed here carries no device documentation (see Device and capacitor ratings). Its
sections on the 5.0V/10.5V PMOS FET and the MiM capacitor give the ranges in which the models
are valid: gate to source 5.5 V and drain to source 11.0 V for the PMOS, of which we hold the
tighter 10.5 V of the device's name, and 5.0 V across the capacitor. We hold the gate to its
drain and to its well to the same 5.5 V, because they stress the same oxide. The 1.8 V devices
must keep every terminal between -0.3 V and 1.98 V.

.. list-table::
   :header-rows: 1
   :widths: 34 12 30 24

   * - Quantity
     - Limit
     - Worst, tt / ss_cold / ff_hot
     - Run
   * - g5v0d10v5 gate to any terminal, full duty
     - 5.5 V
     - 4.00 / 3.92 / 4.34 V
     - stage (row hv_gate)
   * - g5v0d10v5 gate to any terminal, start-up from the disabled state
     - 5.5 V
     - 4.28 / 3.67 / 4.66 V
     - stage_startup (row startup_hv_gate)
   * - g5v0d10v5 drain to source, full duty and start-up
     - 10.5 V
     - 4.00 / 3.92 / 4.00 V and 4.28 / 3.67 / 4.61 V
     - stage, stage_startup (rows hv_drain, startup_hv_drain)
   * - cap_mim_m3_1, full duty
     - 5.0 V
     - 4.18 / 3.98 / 4.42 V
     - stage (row mim_voltage)
   * - cap_mim_m3_1, start-up from the disabled state
     - 5.0 V
     - 4.01 / 3.69 / 4.25 V
     - stage_startup (row startup_mim_voltage)
   * - cap_mim_m3_1 through a skip of about 5.9 us
     - 5.0 V
     - 4.41 V (ff_hot only)
     - stage_skip (row skip_mim_voltage)
   * - g5v0d10v5 gate, drain and MIM after EN falls
     - 5.5, 10.5, 5.0 V
     - 2.70, 2.70 and 4.40 V (ff_hot only)
     - enlow, no row
   * - g5v0d10v5 gate, EN low after regulating and rising again with VLCD emptied
     - 5.5 V
     - **6.97 / 6.12 / 7.38** V
     - reenable (row reenable_hv_gate)
   * - g5v0d10v5 drain to source, the same run
     - 10.5 V
     - 6.66 / 5.79 / 6.99 V
     - reenable (row reenable_hv_drain)
   * - cap_mim_m3_1, the same run
     - 5.0 V
     - **5.000** / 4.80 / **5.04** V
     - reenable (row reenable_mim_voltage)
   * - 1.8 V devices, highest node while regulating
     - 1.98 V
     - **2.156** V (ff_hot only)
     - enlow (row thin_oxide_regulating)
   * - 1.8 V devices, lowest node while regulating
     - -0.3 V
     - -0.118 V (ff_hot only)
     - enlow (row thin_oxide_regulating_min)
   * - 1.8 V devices, highest node after EN falls
     - 1.98 V
     - **2.074** V (ff_hot only)
     - enlow (row thin_oxide_en_low)
   * - Divider taps, tree and VFB after EN falls
     - 1.98 V
     - 1.235 V (ff_hot only)
     - enlow (row divider_en_low)

Every thick-oxide device and every capacitor stays within its rating in every run but the
reenable bench's restart. With EN low nothing discharges N2 to N4, W2 to W5 or H2 to H5, so
when EN rises again after VLCD has emptied, W4 and H4 still stand at 5.4 to 6.0 V while the
first gate kicks take G5 down towards the empty output. MRH4 then carries up to 7.38 V from
gate to drain and CH4 up to 5.04 V (Device and capacitor ratings). The rows reenable_hv_gate
and reenable_mim_voltage stand unmet in signoff/pending. The restore pairs of the hold switches set the worst figures before: a start-up left each hold gate
at its EN-low level while its well rose, which put 6.24 to 6.52 V on MRH5's gate over its
drain, and the restore capacitor CP5 carried 5.37 to 5.57 V at full duty and CP4 and CP5 5.55 V
in a long skip at ff_hot (Design review, S4, S6 and L6). The pairs are gone, and the hold gates
are restored onto their wells in every pumped cycle. The well reservoirs of W3 to W5 first ran
to VSS and reached 6.0 V at ff_hot, beyond the MIM's range, and now go to VDD.

The 1.8 V devices do not stay within theirs. The gate lines KAN and KBN and kit-cell outputs
rise up to 0.18 V above VDD at ff_hot, where VDD is 1.98 V, because the gate kicks couple back
through Ca, Cb and the clamp gates and fast cell inputs bump their outputs.
The rows thin_oxide_regulating and thin_oxide_en_low stand unmet in signoff/pending after three
recorded attempts (Attempts on the 1.8 V nodes while regulating).
