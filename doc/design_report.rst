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
       drain-source voltage passes 4.8 V and no gate voltage 4.8 V, inside the 10.5 V and
       5.5 V ratings (below). Their abs(Vt) of about 1.17 V at ss_cold against a 1.62 V kick is
       the reason for the gate drive and the held wells
   * - Kick capacitors
     - CK of 3,000 to 9,000 pF, Ca about 35 pF, for loads of several mA
     - CK of seven 30 x 30 um cap_mim_m3_1 units a node (12.7 pF), Ca and Cb 22 x 22 um
       (0.97 pF each, 4.9 pF in all against 50.8 pF of CK)
     - Capacity scales with CK, and seven units carry 29.1 uA at 5.0 V at ss_cold against
       the 26.1 uA that 80 % duty at 20 uA needs. Ca and Cb grew from 18 um when the drawn
       clamps were found to take gate swing (see Pump layouts). The MIM's top plate is on the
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
       switch with a restore pair and a 0.45 pF reservoir; the clamp wells follow the higher
       of their two chain nodes through a cross-coupled pair
     - The kit's pfet_g5v0d10v5 passes 10 uA at 0.86 V of forward bias and has no vertical
       PNP, so the substrate current of a forward-biased junction is not simulated at all. The
       first circuit's cross-coupled wells were forward biased by 0.78 to 0.87 V. See Well bias
       of the main pump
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
forward-biased junction.

.. list-table::
   :header-rows: 1
   :widths: 28 22 25 25

   * - Mode
     - Run
     - Transfer wells, V (tt / ss_cold / ff_hot)
     - Clamp wells, V (tt / ss_cold / ff_hot)
   * - Pumping at full duty, VLCD at 5.0 V
     - stage
     - 0.196 / 0.152 / 0.227
     - 0.36 / 0.29 / 0.42
   * - Regulating at 20 uA, skips included
     - regulation
     - 0.213 / 0.138 / 0.266
     - 0.36 / 0.31 / 0.42
   * - A skip of 25 cycles
     - stage_skip (signoff sim, schematic)
     - 1.7e-5 / 1.2e-5 / 1.5e-5
     - 0.051 / 0.004 / 0.243
   * - Start-up from VLCD = 0 V, full duty
     - stage_startup
     - 1.51 / 1.41 / 1.62
     - 1.09 / 0.98 / 1.14
   * - Start-up of the whole circuit at 20 uA
     - startup (ss_cold only)
     - 1.13
     - 0.75
   * - EN falling after regulation, code 0, no load
     - enlow (ff_hot only)
     - 0.017
     - 0.28

The specification asks that every well junction stay reverse biased through start-up, pumping,
skipping and EN falling. The design does not meet that yet, and the rows stage_junctions,
clamp_junctions and startup_junctions stand unmet in signoff/pending with these figures:

- While pumping, each transfer well is held at its downstream node's peak and lags the node by
  0.15 to 0.23 V on the kick edge, against 0.09 to 0.13 V on the schematic. The extracted
  pulse lines and hold gates account for most of the difference (Design review, L3). The first
  circuit's cross-coupled wells were forward biased by 0.78 to 0.87 V on the same bench. Three
  attempts are recorded (Attempts on the well bias).
- The gate-clamp wells follow the higher of their two chain nodes through cross-coupled pairs,
  which act only past a threshold. Widening the pairs and the clamps halved the figure, and
  holding the clamp wells with the transfer wells cost a quarter of the capacity (Attempts on
  the gate clamp wells).
- Through a skip the held wells keep their peaks, and after EN falls every hold switch opens and
  the transfer wells stay within 0.02 V of their nodes over the 4 us that enlow runs. The clamp
  wells reach 0.24 V through a skip at ff_hot (schematic) and 0.28 V after EN falls. A longer bleed-down after EN
  falls is not simulated, and W1 is not tied to VDD while EN is low (Design review, V6).
- At start-up the held wells have no start-up mode. While the drive exceeds the kick, the
  upstream node's kicked level is above a well held at the downstream peak, so every well is
  forward biased by about 1.1 V for many cycles, and W1 by more because it starts at 0 V with
  VDD up. A mode in which each well follows its upstream node until READY rises is the fix found
  in the review of the held wells (Design review, V1). It is not built.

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
     - 3.76 / 3.16 / 4.29 V
     - stage (row hv_gate)
   * - g5v0d10v5 gate to any terminal, start-up from 0 V
     - 5.5 V
     - 3.98 / 4.71 / 4.22 V
     - stage_startup (row startup_hv_gate)
   * - g5v0d10v5 drain to source, full duty and start-up
     - 10.5 V
     - 3.29 / 2.78 / 3.60 V and 3.98 / 4.70 / 4.22 V
     - stage, stage_startup (rows hv_drain, startup_hv_drain)
   * - cap_mim_m3_1, full duty
     - 5.0 V
     - 4.65 / 4.46 / 4.67 V
     - stage (row mim_voltage)
   * - cap_mim_m3_1, start-up from 0 V
     - 5.0 V
     - 4.21 / 4.95 / 4.24 V
     - stage_startup (row startup_mim_voltage)
   * - g5v0d10v5 gate, drain and MIM after EN falls
     - 5.5, 10.5, 5.0 V
     - 2.31, 2.37 and **5.33** V (ff_hot only)
     - enlow, no row
   * - 1.8 V devices, highest node while regulating
     - 1.98 V
     - 2.149 V (ff_hot only)
     - enlow (row thin_oxide_regulating)
   * - 1.8 V devices, lowest node while regulating
     - -0.3 V
     - -0.118 V (ff_hot only)
     - enlow (row thin_oxide_regulating_min)
   * - 1.8 V devices, highest node after EN falls
     - 1.98 V
     - 2.076 V (ff_hot only)
     - enlow (row thin_oxide_en_low)
   * - Divider taps, tree and VFB after EN falls
     - 1.98 V
     - 1.235 V (ff_hot only)
     - enlow (row divider_en_low)

Every thick-oxide device stays within its rating. Every capacitor does too while the pump runs
every cycle, in full-duty pumping and start-up, but not in a long skip. There no hold pulse
comes, the restore nodes P4 and P5 drift up to their wells, and PAN and PBN idle low, so CP4
and CP5 carry 5.55 V at ff_hot before EN falls and 5.33 V after it (enlow, code 0, no load),
against the MIM's 5.0 V range. No row holds it yet and it stands in signoff/pending as
restore_capacitor_rating (Design review, L6). At ss_cold CP4 reaches 4.95 V in start-up from
0 V. The well reservoirs of W3 to W5 first ran to VSS and reached 6.0 V at ff_hot, beyond the
MIM's range, and now go to VDD.
The 1.8 V devices do not stay within theirs. The gate lines KAN and KBN and kit-cell outputs
rise up to 0.14 V above VDD at ff_hot, where VDD is 1.98 V, because the gate kicks couple back
through Ca, Cb and the clamp gates and fast cell inputs bump their outputs.
The rows thin_oxide_regulating and thin_oxide_en_low stand unmet in signoff/pending after three
recorded attempts (Attempts on the 1.8 V nodes while regulating).
