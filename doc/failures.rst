Design failures
===============

Short notes on what went wrong on the way, with cause and fix. Each names the run that showed
it.

Clamp wells below the substrate at start-up
-------------------------------------------

- Seen in a stage run with ideal kicks from VLCD = 0 V into 200 pF and 20 uA, at ff_hot and
  ss_cold, once a well-to-substrate junction had been added to every pump n-well.
- Cause: each gate clamp had its n-well on its own downstream chain node. While the chain is
  still low, a falling kick pulls that node to about -1.8 V at ff_hot, so the clamp's n-well
  forward biased the substrate by up to 0.7 V (N4) every cycle. The PMOS model has no
  well-to-substrate diode, so nothing showed it before.
- Fix: each clamp well follows the higher of the two chain nodes around its device through its
  own small cross-coupled pair, as the main wells do. In the same run every well then stays at
  or above +0.05 V. The startup and regulation benches print well_substrate_peak_v.

Comparator decisions lost to large time steps
---------------------------------------------

- Seen in the first whole-circuit regulation run at tt: LOW stayed low while VFB was 17 to
  32 mV below VREF, and VLCD settled near 5.4 V at code 8. Later, with Gear integration and a
  4 ns step limit, the no-load run at tt pumped with VFB 6 to 36 mV above VREF and its mean VLCD
  rose to 5.107 V.
- Cause: ngspice steps across the StrongARM's regeneration and resolves the latch the wrong way.
  The error grows with the step taken just before the strobe, so it shows most in the long
  quiet stretches of a run with no load. A 0.1 ns step limit gave the right decisions at many
  times the CPU time.
- Fix: every whole-circuit deck runs Gear integration with reltol = 1e-4 and a 2 ns step limit.
  Over a 40 us no-load run at tt it made no decision against an input of more than 3 mV, as did
  a 0.5 ns step limit, for 2.3 times the CPU time of the 4 ns run that failed. The trip bench
  draws its strobe edge in 0.2 ns steps for the same reason.

Flop captures missed on a slow clock edge
-----------------------------------------

- Seen in the clkgen timing bench at tt and ss_cold: the dfrtp flop that stands for skip_ctrl
  missed captures when CKREG came straight from a delay element with a 1.5 ns edge.
- Cause: the flop's master latch resolved within one large time step.
- Fix: CKREG leaves clkgen through inv_2, which gives the skip_ctrl flops a fast edge.

Worst of a list taken wrongly in ngspice
----------------------------------------

- Seen while reading the stage bench: compose reads a list such as "5 -3 2" as the expression
  5 - 3 and the value 2, so a worst figure over values that can be negative came out wrong.
- Fix: the stage benches take the worst pairwise with max() and min().

Repeated times in a waveform file
---------------------------------

- Seen in the no-load regulation run at ff_hot: the waveform reader stopped on a time that did
  not increase.
- Cause: around a strobe ngspice took steps shorter than the ten digits that wrdata printed, so
  two rows carried the same time.
- Fix: the decks print 15 digits, and the reader keeps the last row of a repeated time. A time
  that goes backwards still fails.

Start-up followers that dragged the held wells
----------------------------------------------

- Seen in the first held-well circuit on the stage bench at tt (attempt 1 in Attempts on the
  well bias): the wells sat up to 0.98 V below their nodes.
- Cause: each follower was a PMOS from the upstream node to the well, gated by the downstream
  node, meant to let the well follow the upstream node during start-up. In regulation the
  downstream node falls below the held well by more than a threshold every cycle, so the
  follower pulled the well down to the upstream node's low level, below the downstream node.
  The restore pair then left H below the risen well, and the hold switch stayed half on.
- Fix: the followers were removed. Start-up still needs its own mode (design review V1).

Floating restore node on the gate lines
---------------------------------------

- Seen on the stage bench at tt (attempt 3a): P1 rose 0.96 V above W1 at the KAN overshoot.
- Cause: P hung on KAN and KBN, which the gate kicks push above VDD, and P carried that step
  into the well.
- Fix: P hangs on PAN or PBN, small nor2 outputs that carry no gate capacitor.

Hold pulse ahead of the kick
----------------------------

- Seen on the stage bench at tt (attempt 3c): with a 2.5 ns delay from the phase enable to the
  kick predrive, the forward bias rose from 0.15 V to 0.37 V.
- Cause: the open hold switch connected the held well to its node before the kick, and drained
  it about 0.35 V toward the node's low level. The kick then rose faster than the switch could
  bring the well back.
- Fix: the pulse starts with the phase enable and the kick follows at once, 0.3 ns later at tt.

Kick capacitor units on the next node's pins
--------------------------------------------

- Seen while raising CK from five to seven units: xschem exited with code 10, make still kept
  the netlist, and CK2a appeared on N1 and K1.
- Cause: pumps.py placed the units 100 units apart and the next node's units 600 apart, so the
  seventh unit of one node sat on the first unit of the next, and their pin labels joined.
  Stage runs made in that state had eight, seven, seven and six units on N1 to N4 and were
  discarded.
- Fix: the units are 60 apart, and the Makefile deletes a netlist whose recipe fails
  (.DELETE_ON_ERROR), so a later make cannot pass over it.

Well reservoirs beyond the MIM range
------------------------------------

- Seen in the stage and stage_startup benches at every corner, once they measured every
  capacitor: CW4 reached 5.85 V at tt, 5.49 V at ss_cold and 6.03 V at ff_hot in regulation,
  against the 5.0 V range of the cap_mim_m3_1 model (see Device and capacitor ratings).
- Cause: each reservoir CWk runs from its held well to VSS, and the wells of M4 and Mr sit at
  the peak of N4, 5.5 to 6.0 V (CW3, on the peak of N3, 5.0 to 5.3 V at tt and ff_hot).
- Fix: the reservoirs of W3 to W5 go to VDD. The worst capacitor is now CW2, at 4.51 V in
  the stage run at ff_hot (signoff sim, schematic).

Comparisons taken as redirection in ngspice
-------------------------------------------

- Seen in the first run of the rating loop in the stage bench at ff_hot: ngspice reported
  "No such file or directory" on every pass and ended with "gate_device: no such variable".
- Cause: in a .control line, < and > are read as input and output redirection, so
  (slot < 4) never reached the expression parser.
- Fix: the loops compare with lt and gt.

Dead-time clamp of M4 on during the transfer
--------------------------------------------

- Seen in the stage bench at ff with VDD at 1.62 V and 85 C (make crossings, schematic): M4
  ended its transfer with 0.07 V of source-gate voltage and 0.11 V left across it, where the
  other devices ended above 1.3 V.
- Cause: MD4's control VA is KA lifted by VDD, 3.05 V at that supply, while N4 rises to 4.1 V
  in M4's transfer. At the fast corner 1.05 V is above the clamp's threshold, so MD4 conducted
  and pulled G4 from 2.2 to 3.8 V. At ss_cold the higher threshold hid it.
- Fix: MD4 is taken out. The row transfer_on_low_supply holds the case. MD2 then showed the same
  fault at light load at ff_hot, on KA at 1.98 V against N2 at 3.0 V, so every dead-time clamp
  is out (see Attempts on the gate overdrive).

Gate swing lost to the drawn gate clamps
----------------------------------------

- Seen in the stage bench at ss_cold once auxpump was drawn: the capacity at 5.0 V fell from
  30.8 uA with both pumps on the schematic to 26.0 uA with auxpump extracted, and to 25.5 uA with
  both pumps extracted, against the 26.1 uA that the load_headroom row needs (signoff sim and
  copies of its deck run to 8 us, windows 4 to 6 us and 6 to 8 us).
- Cause: each 80 um clamp MSk interleaves its drain fingers, on the gate Gk, with its source
  fingers on the chain node, so extraction adds about 12 fF from Gk to its downstream node and
  4.4 fF to the upstream node. Deleting only those nine capacitors from the extracted netlist
  gave back 2.6 uA. The gate sat about 70 mV higher through each transfer, and at ss_cold the
  transfer devices run with about 0.1 to 0.2 V of overdrive.
- Fix: Ca and Cb grow from 18 to 22 um (0.97 pF each, 9.7 % of CK in all, inside its 10 %
  budget). In the same deck copies 22 um gave 28.0 uA. Halving the clamps gave 28.3 uA but
  raised the reverse drive on the kick edge from 0.41 to 0.59 V, so they keep their width.

Stage bench read before its wells settled
-----------------------------------------

- Seen in the stage bench at ss_cold on the extracted main pump: CP4 reached 5.09 V against
  the MIM's 5.0 V range, and the capacity read 26.6 uA.
- Cause: the deck started every held well 1.6 V above its node (6.6 V on W4 and W5), where
  N4 peaks at 5.4 V at ss_cold. On the extracted netlist the wells came down through the hold
  switches at about 0.5 V/us, so they were still high in the window from 4 to 6 us that the
  deck reads. CP4 carried W4's excess, and the capacity read 4 % high.
- Fix: stage and stage_skip start each well near its node's peak at full duty (2 VDD less
  0.16 V on W1, 5.4 V on W4 and W5, and between them on W2 and W3). The wells then settle by
  4 us, and CP4 reads 4.45 V at ss_cold.

Circuit fault that no longer reached the simulation
---------------------------------------------------

- Seen in the first signoff run with both pumps drawn: the planted fault ca2_on_kbn was not
  caught, and pump_capacity read 29.1 uA at ss_cold with the fault in place, the same as
  without it.
- Cause: the patch moved Ca2 to KBN in xschem/pumps.py only. With a layout key, signoff
  simulates the extracted layout, which the patch did not touch.
- Fix: the patch moves Ca2 in layout/auxpump.tcl too, and the fault's build remakes the layout.
  pump_capacity then reads 1.24 uA at tt and the fault is caught (faults check of the
  clean-clone CI run).

Benches that started in a state the circuit never reaches
---------------------------------------------------------

- Seen in a start-up from EN low continued into regulation (startup bench at tt, extracted
  pumps): the part regulated with every hold gate 1.2 to 4.9 V below its well and the transfer
  junctions forward biased by about 1 V on every pumped cycle, while the stage and regulation
  benches reported 0.15 to 0.27 V.
- Cause: those benches started from an .ic with every hold gate Hk and restore node Pk on its
  well. The restore pair is cross-coupled and has two stable states. As the wells rise at
  start-up, each Hk stays at its EN-low level, MRPk ties Pk to the rising well and MRHk stays
  off, so the pair latches with the hold switch on. The hand-set .ic picked the other state.
- Fix: the held-code runs and the stage decks start with each Hk at its EN-low level and Pk on
  its well, the state a start-up reaches, and the start-up bench runs on into 10 us of
  regulation and prints the junctions and each floating gate's offset from its well. Once the
  restore pair was replaced (next note), a start-up returns every Hk to its well, and the decks
  start there again; make reachable runs them from the other starts too.

Restore pair that latched with the hold switch on
-------------------------------------------------

- Seen in the same start-up run: every hold gate stayed at its EN-low level while its well
  rose, and the pair of restore devices around it never brought it back.
- Cause: MRPk, the partner that set the restore node Pk, had the hold gate itself as its gate.
  With Hk far below the well, MRPk tied Pk to the well on every restore pulse before MRHk could
  lift Hk, so the pair held itself in that state.
- Fix: the pair and its restore node are gone. MRHk's gate is now the next transfer gate line,
  which the gate pump drives low for the rest of every pumped phase, so Hk returns to its well
  in every pumped cycle from any level (see Well bias of the main pump, Gate restore).

Chain pulled to VSS through NMOS devices with EN low
----------------------------------------------------

- Seen on the first EN-low state (schematic, tt): an NMOS drain on every chain node would sit on
  nodes that fall to -0.78 to -1.33 V in the first pumped cycles of a start-up, and after EN
  fell MH5 saw 5.41 V from gate to drain, because N4 went to VSS while H5 stayed on a 5.4 V well.
- Cause: the chain swings below ground at start-up, and the wells and hold gates float, so they
  keep their charge while a pulled node falls away from them.
- Fix: only N1 is pulled down, by a PMOS in W1 (MP1), and only once every kick has been low for
  a settling delay. N2 to N4 are left to float (see Attempts on the EN-low state).

Clamp-well floors that fed a discharged chain
---------------------------------------------

- Seen in the same attempt: 4.36 uA from the supply with EN low against 1.43 uA.
- Cause: the floor on each clamp well Xk held it a threshold below VDD while the chain was at
  VSS, so the well pair MXAk and MXBk, whose sources are the well, conducted into the chain.
- Fix: with the chain no longer pulled to VSS the nodes stay near the floors and the pairs stay
  off; the floors came back with attempt 3.

KB released G1 before N1 fell
-----------------------------

- Seen by the design review of the EN-low state (schematic, EN falling in phase 1): G1 stood
  0.64 V over X1 at ff_hot for about 10 ns.
- Cause: KB was a NAND of KBN and EN, so MS1 let go of G1 as soon as EN fell, at N1's kicked
  level, and N1 then fell with K1.
- Fix: KB is a NAND of KBN and ON, the inverse of OFF, which waits for every kick to settle low
  (0.28 V at ff_hot on the same deck, below what VDD already reaches over X1 on that edge).

Hold gate H1 left above W1 as the EN-low tie pulled W1 down
-----------------------------------------------------------

- Seen in enlow at tt on the schematic, in the first EN-low attempt: H1 stood 0.93 V over W1 after
  EN fell.
- Cause: MT1 pulled W1 from its held level to VDD, while H1, restored only by MRH1 through the
  next gate line, which stays high with EN low, kept its charge on CH1.
- Fix: MTH1, on the same gate TW1, ties H1 to W1 while OFF is high. With MT1 1/0.5 and MTH1
  1/0.5 H1 still led W1 by 0.154 V, so MT1 became 1/2 and MTH1 2/0.5; what remains after EN falls
  is TW1 over W1 for about 0.1 ns (design review E3).

Re-enable after VLCD has run down
---------------------------------

- Seen in the reenable bench (extracted pumps): EN falls after regulation at 20 uA, VLCD runs
  down to under 0.1 mV with the load on, and EN rises 20 us after it fell. In the first cycles
  after the rise MRH4 carries 6.97 V (tt) and 7.38 V (ff_hot) from its gate G5 to its drain
  H4, and MH4 and MRH5 see up to 7.0 V, against 5.5 V. CH4 reaches 5.00 and 5.04 V.
- Cause: with EN low only W1, X1, G1 and N1 are driven. N2 to N4, the held wells W2 to W5 and
  the hold gates H2 to H5 keep the charge of the last pumped cycle (W4 and H4 at 5.77 V at tt
  and 6.00 V at ff_hot when EN rises), while VLCD falls through the load and the divider. The
  rise is then no start-up from the disabled operating point: the first gate kicks take G5
  down towards the empty output while H4 and H5 still stand near 6 V. The disabled bench
  missed it because it starts from the DC operating point, in which the chain has already run
  down, and no other bench raised EN on a part that had run.
- Fix: not built. The EN-low state must bring N2 to N4, their wells and hold gates down to the
  disabled operating point in an order that keeps every rating and junction; until then the
  rows reenable_hv_gate and reenable_mim_voltage stand in signoff/pending. Sinks and followers
  on the schematic met the ratings but each forward biased a junction elsewhere (Attempts on
  the re-enable after VLCD has run down).
