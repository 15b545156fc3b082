.. ==========================================================================
.. design_review.rst    findings of the plan review and their coverage
.. ==========================================================================

=====================================
apf design review
=====================================

1 Findings
==========

The plan was broken by arithmetic on concrete cases before any circuit was
drawn. Each finding below is listed with its failing case, its severity, the
fix that the design carries and the test or run that covers it. A finding whose
cover is not built yet says so, and the part stands in ``signoff/pending``.

The first review of the plan gave these findings.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 25 25

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R1
     - The phase budget left out the balance error e. With e = +3 % the lag
       grows by 1.66 degrees, and slow at -40 C, code 0 reaches 95.6 degrees.
       The tc2 of rppd was also missing.
     - blocks phase
     - Systematic e within 0.5 % at every corner, 3 % for mismatch at typical
       only.
     - dccii port bench (``dccii_ports``, prints e); phase row at slow.
   * - R2
     - A translinear X stage has rX = nUT/(2 IQ), 340 Ohm at 50 uA. Buying
       60 Ohm with current alone needs about 590 uA for the macro.
     - blocks phase or active current
     - Local gain in both X stages within 270 uA, and its loops in the
       stability row.
     - dccii port bench (rXN, rXP); stability row; active_current row.
   * - R3
     - The X-stage NMOS with its source at 1.8 V and its body at VSS has a
       threshold 0.2 to 0.37 V above its loop partner, so the quiescent
       current collapses and X clips at slow.
     - blocks THD at slow
     - Moving sources share their partner's source-to-body voltage. PMOS
       buffer with its well at OUT.
     - dccii operating-point bench at slow with Y at 1.2 and 1.8 V; thd row
       at slow; outbuf HD2 block bench.
   * - R4
     - The X-stage drains cannot sit on strongly inverted diodes at 3.0 V.
     - risks THD and magnitude at slow
     - Low-voltage mirrors with the long matching devices in them.
     - dccii operating-point bench at slow.
   * - R5
     - READY at 2.125 us left less than one tone period before 3 us.
     - risks wakeup
     - Release and READY at count 24, at most 1.625 us after EN.
     - wakeup row at every corner; logic bench checks the counts.
   * - R6
     - A sequencer in d_cosim draws no DVDD current, and a running CLK clocks
       its flip-flops in power-down for about 2.6 uA at fast.
     - blocks powerdown_current
     - Latch-based clock gate on EN; whole-macro benches simulate the
       routed sequencer on the kit's standard cells.
     - powerdown_current row with CLK running; logic bench counts clock
       edges in power-down.
   * - R7
     - A divider and follower give VCM = k AVDD - VGS, 1.21 V at slow.
     - blocks slow rows
     - Replica diodes at the foot of the string, with the follower's sink
       mirrored from them.
     - vcmref block bench (VCM - AVDD/2) at the corners and crossings;
       offset bench prints it too.
   * - R8
     - The Z to XP loop gain never exceeds 0 dB, so no phase margin exists.
     - blocks the stability row
     - A loop below 0 dB counts as 180 degrees with its peak gain printed,
       the wrong sign as 0 degrees.
     - stability row at every corner. A swapped-mirror fault was planned
       and not built; the circuit faults that were planted are listed
       under S3.
   * - R9
     - The hold budget gave all 50 mV to leakage, while a 30 Ohm switch
       injects 9 to 16 mV a device at fast.
     - risks hold_droop
     - 15 mV for the step, 35 mV for leakage; both gates from one level
       shifter.
     - hold_droop row, printing step and leakage apart.
   * - R10
     - The crossings of passives and temperature are worse than the corners
       (93.22 degrees ideal at code 0, 85.19 at code 7).
     - risks phase at crossings
     - Total extra lag 1.3 plus or minus 0.3 degrees, split per contributor.
     - phase_samples row of the project's phase configuration: the trim
       bench with five fixed-seed mismatch samples at slow, fast and both
       crossings of passives against temperature.
   * - R11
     - A 100 ms hold transient with CLK and the tone running needs about 6.4
       million time points.
     - blocks CI
     - The hold bench stops CLK and the tone once EN has fallen.
     - CI run time.

A second reading of the plan gave these cases.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 25 25

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - C1
     - Power-down after an active spell. The X-stage output gates float near
       their active voltages once the bias stops, and both output devices
       keep conducting, while a bench that only ramps the supplies with EN
       low never sees it.
     - blocks powerdown_current
     - Every X-stage and local-loop gate is clamped off in power-down.
     - pd bench wakes the macro until READY, drops EN, and reports the
       current before and after. The sign-off run of the first cut gave
       0.231, 0.157 and 0.755 uA after the active spell at tt, slow and
       fast, within 1 % of the current before it.
   * - C2
     - Phase and magnitude judged on the schematic although the rows bind
       the extracted core. 300 fF more at Z moves the phase by 1.7 degrees.
     - blocks phase at slow after layout
     - Every bench of the sign-off configurations simulates the extracted
       dccii, with the other cells as schematics.
     - dccii layout key in signoff/apf.toml and signoff/apf_phase.toml, and
       the phase row of signoff/dccii.toml on the extracted core. The
       extracted wiring adds 0.13 degree at tt and code 3.
   * - C3
     - A plain PMOS follower reaches about 12 per volt, 0.84 mS from 70 uA,
       not the 1.9 mS that the phase budget needs.
     - risks phase at hot crossings
     - Local gain in the buffer, its loop in the stability row.
     - outbuf block benches: 2.09 mS at tt and 85 C, 2.18 mS at fast,
       loop margin 47.7 to 49.3 degrees. The buffer loop is in the stab
       bench.
   * - C4
     - Mismatch may add 3 % to e, which moves the lag by 1.7 degrees, while
       no row samples phase.
     - risks phase
     - Systematic and mismatch e budgeted together. The copies were
       redesigned (finding S1), and the sigma of e is 0.30 %.
     - phase_samples row of the project's phase configuration, five
       fixed-seed samples at slow, fast and both crossings. A miss stands
       in ``signoff/pending`` with its figure.
   * - C5
     - The off trim switches leak charge from CNODE in power-down, 10 pA
       costing 51 mV over 100 ms, and the hold budget left them out.
     - risks hold_droop at fast
     - Every trim switch is two devices in series, so the upper one sees a
       negative gate drive in power-down, and the trim switches are counted
       in the leakage budget.
     - hold bench runs codes 3 and 0 from a discharged CNODE at 85 C. The
       first switches lost 98 mV at fast and code 0, the stacked ones
       5.8 mV (26.0 mV at code 3).

The revision for corners, mismatch and the drawn core (the architecture's
section 7) was read by arithmetic once more, and gave these findings.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 25 25

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - S1
     - The first cut's aN passes two pairs in series, the NMOS copy and the
       PMOS turnaround, about 1.5 % and 0.7 % sigma, which gives about
       1 degree of phase sigma. A turnaround matched well enough has a pole
       that costs more than the whole window of excess lag.
     - blocks phase_samples
     - The XN copy sinks from XP, so the XP shunt does the inversion and the
       turnaround goes. The copies are degenerated 20u/1.25u pairs over
       2 kOhm, and e = dkN + dkP/2. The excess lag is still about
       2.1 degrees at tt, against a window of 0.64 to 0.95 degree.
     - device-pair bench and dccii_ports with 30 samples (``make match``):
       sigma of e 0.30 % at tt, extracted. phase_samples of
       signoff/apf_phase.toml is not met at rc_slow_hot and stands in
       ``signoff/pending`` with its three recorded attempts (design note
       Copy mirrors of the DCCII, second cut).
   * - S2
     - A designed lead spends the same 1 dB of magnitude as mismatch and
       the hold switch, at about 0.33 dB a degree.
     - blocks magnitude
     - No lead is added beyond the conductance at DN (e about -1.6 %). The
       magnitude budget is one table, and the hold switch keeps its width.
     - magnitude row at every fixed-seed sample at all three corners, and
       the budget table of apf matching and magnitude budget, section 3.
   * - S3
     - Once the core is drawn, a fault patched into the dccii schematic
       alone never reaches the simulated netlist.
     - blocks the faults check
     - The first circuit fault patches the schematic and the layout script
       together (one copy finger strapped with the shunt, kN = 1/3). The
       second is aimed at the hold switch, which stays a schematic: its
       gates are swapped, and C of the model falls from 19.0 pF to 36 fF.
       The layout fault leaves out the bridge from R2B to R2C.
     - [[fault]] entries of signoff/apf.toml (phase row) and
       signoff/dccii.toml (LVS). The logic fault resets the settling count
       to 1 and fails the logic bench on the RTL and the routed gates. The hold-switch fault gave 1.85 deg in the
       trim bench at tt.
   * - S4
     - A model with only the DCCII's alpha and beta poles misses about
       1.5 degrees of lag from the buffer, the hold switch, CNODE and Z.
     - risks model_agreement
     - The Z and buffer poles fold into both beta terms, and the CNODE
       capacitance into C. The first fit was still 1.0 degree short at tt.
       The inductive part of rX and a Y-to-Z feedthrough through the X
       nodes' own admittance were added (design note Model lag short of
       the transistors).
     - model_agreement row at every corner: 0.25, 0.18 and 0.32 degree at
       tt, slow and fast in the model bench, extracted core.
   * - S5
     - The 0.5 ns step puts at least 152,000 points a corner into the long
       transients.
     - minor
     - EN rises 20 ns after a CLK edge in every bench but wake. A 1 ns step
       still collapsed on later CLK edges at slow, so the step stays at
       0.5 ns (design note Time step collapse on CLK edges). The pd and
       wake benches were shortened instead.
     - CI run time, printed by ``.ci/run`` at commit 2430354: 1687 s of
       wall time on 8 cores and 154 CPU-minutes, which is far above the 60
       CPU-minutes aimed at. The wake, thd, tone, pd and supply transients
       with the routed sequencer take about 139 of them. The wire loads on
       CLK, EN and the routed nets, which keep those transients from
       stopping, made the tone bench at tt 13 % slower (make sim, 7.0 to
       7.9 minutes on one core).

The third stage (the architecture's section 8: the phase window at the hot
crossing, the capacitor node drawn, power and wake in real use) was read by
arithmetic once more, and gave these findings. D1 to D5 and D7 belong to the
power and wake work, and their runs are named in the table (the sign-off run
is that of ``.ci/run`` at commit bbb08c4).

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 25 25

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - T1
     - A target of at most 3.5 ns for tau_beta_n plus tau_alpha_n mixes the
       delay that the XN branch owns with delay that both branches share.
       The XN branch owns only about 0.5 and 1.8 ns at the hot crossing, and
       halving them gives 0.44 deg, not 1.0.
     - blocks phase_samples
     - The targets are set on the phase at both crossings. The model bench
       prints the buffer pole, the Z pole and the XN-owned delay, and costs
       each lever at the corner (``lever_*`` figures).
     - phase_samples row at slow, fast and both crossings; model bench at
       rc_slow_hot (design note Phase lead across R1).
   * - T2
     - Smaller copies and more follower current (the second cut's attempt 3)
       lost the X-loop margins, 27.3 and 9.6 deg at tt, and the XP loop
       already stood at 49.3 deg at fast.
     - blocks stability
     - X-loop margin of at least 50 deg at every corner and crossing, with
       stab and op run at all five cases after each step.
     - stability row; stab bench at rc_slow_hot and rc_fast_cold, once
       (design note Phase lead across R1).
   * - T3
     - Current into MM1N does not speed the copy, and current into the XN
       shunt costs twice, because MM3N takes the same out of XP.
     - serious
     - Not used. The lead is a branch across R1, which costs no current.
     - active_current row; op bench at slow.
   * - T4
     - At code 0 each off unit's Metal5 bottom plate floats, and its
       capacitance to the substrate reaches CNODE almost one for one, about
       8 fF a plate, which the schematic fit does not hold.
     - moderate
     - The units sit at the array's edge beside their switches. The drawn
       node was extracted at code 0 first: 110.6 fF beyond the MIMs' own
       (57.3 fF through the seven plates, 8.2 fF a plate, and 53.3 fF from
       the top plates' edges to VSS), 69.5 fF more than the schematic with
       its wire estimate. It was counted before the lead was frozen.
     - captrim configuration's phase row; model bench's capacitor-node fit
       (design note Wire estimate in the trim capacitor's schematic).
   * - T5
     - A DC row such as the active current cannot see a capacitance-only
       extraction, and five configurations run one after another would take
       CI to about 36 minutes.
     - moderate
     - Each drawn cell's configuration takes a row that its layout moves
       (the phase for captrim, the hold droop for holdsw). The
       configurations run side by side, each with its share of the cores.
     - wall and CPU time of each configuration, printed by ``.ci/run``. At
       commit cd4194b the run took 1892 s on 8 cores and 138.6 CPU-minutes,
       with apf alone 1821 s on 5 cores, so apf's share was raised to 7.
       At commit d711514 it took 1772 s and 153.8 CPU-minutes, so the THD
       bench moved to the analog part. At commit a4e0ce3 the run took
       1389 s and 128.1 CPU-minutes.
   * - D1
     - With AVDD up and DVDD absent, every level shifter floats half-way,
       VCM comes up, the hold switch's PMOS turns on and AVDD draws 257 uA
       at tt.
     - serious
     - MK, an NMOS from X to VSS gated by XB, settles each shifter in
       power-down while AVDD rises with DVDD absent (design note Supply
       order of the level shifter). DVDD taken away while EN is high still
       leaves the macro biased, which stays on the pending list as
       dvdd_collapse_active.
     - rows supply_order_dvdd_absent and supply_order_wakeup at tt, slow and
       fast (supply-order bench, DVDD absent then late); the same bench with
       DVDD first, run once at tt; block bench lvshift at the three corners.
   * - D2
     - The wake bench sleeps 4 us, while VCM falls to 0.13 V within 10 ms
       of power-down at fast.
     - moderate
     - The wake bench sleeps 100 ms on the analog part with CLK and the tone
       stopped, then wakes the whole macro from the node voltages that the
       sleep leaves (design note Whole-macro benches in stages).
     - wakeup row at tt, slow and fast, with the sleep's node voltages
       printed.
   * - D3
     - The input limit of 0.4 V peak for -46 dB of THD holds at tt alone.
       At slow it gives -43.9 dB, with OUT 0.12 V below AVDD.
     - moderate
     - The datasheet's limit is 0.35 V peak, where slow gives -50.1 dB. The
       op bench covers the buffer's two devices with Y at VCM and at VCM
       plus and minus 0.35 V.
     - op bench at the five corners of signoff/apf_phase.toml; thd bench at
       0.35 V peak at tt, slow and fast and at 0.375 and 0.4 V at slow, run
       once each at commit b64edcf.
   * - D4
     - OUT sits 2.51 to 2.60 V, about 0.9 V above VCM, which the datasheet
       does not state.
     - minor
     - The datasheet gives OUT's DC level at each corner and asks for AC
       coupling into a following stage.
     - op bench (out_mid_v) at every corner; datasheet, section 4.
   * - D5
     - In power-down at fast 0.80 of the 0.81 uA is DVDD, 0.48 uA of it CLK
       toggling the clock gate.
     - moderate
     - EN enters the clock gate's AND beside CLK, so no node of the
       sequencer toggles in power-down, and a latch closes the gate once
       READY is high. Where the leakage sits is found by cell (design note
       Leakage of the sequencer in power-down).
     - rows powerdown_current, pd_clock_share and pd_fast (pd bench with CLK
       running and stopped at tt, slow and fast); block benches wakeseq_pd
       and wakeseq_cells; logic_bench row and the counter_reset_one fault.
   * - D6
     - The extraction holds no well-to-substrate junctions (the follower
       n-wells on XN and XP and the isolated p-well), while the XP loop kept
       only 4.3 deg over its limit.
     - minor
     - The wells were estimated from the kit's isolated-well diode models
       at the stab bench's operating point (22 fF on each X node, 51 fF
       from A to AVDD) and added once to a copy of the stab deck. They cost
       the XP loop 2.2 to 2.9 deg, so CCP was raised from 0.30 to 0.49 pF,
       which keeps 54.3 deg at fast and 50.6 deg at rc_fast_cold with them.
     - stab bench with the estimated wells at fast and rc_fast_cold, once,
       not in CI (design note Phase lead across R1, section 5).
   * - D7
     - When EN falls the hold switch opens and the core turns off at once,
       and the capture step is 3.0 to 5.2 mV.
     - minor
     - None now: the step lies within the hold budget.
     - hold row; the datasheet's section 7 gives the step within the hold
       budget.
   * - D8
     - A fourth trim bit and a smaller fixed part were proposed, because
       the three bits do not cover the RC spread at wcs and 85 C.
     - rejected
     - The specification fixes C as 17.2 pF with units of 0.8, 1.6 and
       3.2 pF, so the window is closed within the section.
     - none

The fourth round (the architecture's section 9: the hard macro) gave the
findings below. The covers of H2 and of the drawn analog part wait for the
assembly of the top cell.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 25 25

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - H1
     - A configuration that supplies apf as a drawn cell would meet a
       second definition of it in spice/apf.spice, which ngspice refuses.
     - blocks a row
     - The top level is one file a level: spice/apf_analog.spice and
       spice/apf.spice, which every deck includes side by side (commit
       5d32bb6). apf_analog is not drawn yet.
     - every bench of signoff/apf.toml in the sign-off run; the drawn
       analog part stands in signoff/pending (apf_analog_layout).
   * - H2
     - The sequencer's only netlist carries ideal wire-load capacitors, so
       LVS of the whole macro would fail.
     - blocks a row
     - Not built yet: the top cell is not assembled.
     - none yet (apf_macro_layout in signoff/pending).
   * - H3
     - Configurations run one after another, and a long sleep at the wake
       bench's step is about 2e8 steps.
     - serious
     - The configurations run side by side with their shares of the cores,
       and the wake bench sleeps on the analog part with a long step.
     - wall and CPU time of each configuration, printed by .ci/run.
   * - H4
     - Most rows could not see their cell's capacitance-only layout.
     - moderate
     - biasgen and vcmref take the phase row and say beside it that no
       short bench sees their layout; lvshift takes the AVDD current with
       DVDD absent. Each was run once with its wire estimates tripled: the
       phase at tt did not move in the fourth decimal for biasgen and
       vcmref, and lvshift's current moved from 0.3981 to 0.3982 nA at tt.
       outbuf takes the phase row, which sees its wiring: tripled
       estimates moved the phase at tt by 0.125 deg.
     - the configurations signoff/biasgen.toml, vcmref.toml,
       lvshift.toml and outbuf.toml; design notes Layout of the bias cell,
       Layout of the VCM reference, Layout of the level shifter and Layout
       of the output buffer.
   * - H5
     - A fault in a drawn cell that patches its schematic alone either
       breaks the extraction's match or leaves the simulated circuit as it
       was.
     - serious
     - hold_gates_swapped patches the hold switch's schematic and layout
       script together and rebuilds the GDS, and the level shifter's fault
       (mk_source_open) leaves MK's source unjoined in its layout script.
     - the faults checks of signoff/apf.toml and signoff/lvshift.toml.

The fifth round (the architecture's section 10: noise and offset before the
last cells are drawn) gave the findings below. The levers that were tried
and not kept follow them.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 25 25

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - N1
     - The first draft mapped a current at Z to OUT through R2 (32 kOhm),
       while Z sees R2/(1 + aP), about 16 kOhm.
     - serious
     - The floor is written with R2/(1 + aP), 16.06 kOhm at tt.
     - design note Output noise by device, section 6: R1's share predicted
       at 1.66 % through 16.06 kOhm against 1.71 % in the noise_devices
       run at tt (6.6 % through 32 kOhm).
   * - N2
     - The floor was built on six sources of 20 uA, while nine devices carry
       about 390 uA into Z, and the first per-device table summed extracted
       fingers one by one.
     - serious
     - The noise_devices bench sums the fingers by schematic device, and the
       floor is written from the real currents, gm and the op bench's
       margins.
     - design note Noise floor of the DCCII and the attempts on it, section
       1; noise_devices bench at tt and slow (design note Output noise by
       device).
   * - N3
     - Capacitors on the bias lines filter nothing useful, and one slow
       enough to filter VBN would not settle by count 8.
     - serious
     - No filter on VBN, VCN, VBP or VCP.
     - none: the lever is not built. Attempt 2 put a new line into the sinks
       and showed that such a line's noise does not cancel at Z as VBN's
       does.
   * - N4
     - A small filter resistor with a large capacitor leaves the tap short
       of its level at count 8 and the wake-up row missed.
     - serious
     - RF is 3.9 MOhm (35 times the tap's resistance) with CF of 0.6 pF, and
       MFS shorts RF until release at count 24, so the tap settles through
       the string alone and is within 1 mV at release at slow (0.08 mV).
       MCLF empties CF in power-down.
     - wakeup row at tt, slow and fast with the filter in (sign-off run);
       vcmref block bench at the three corners and the four crossings (VCM
       at release and the release step); noise bench at tt.
   * - N5
     - Copy degeneration and copy area were costed on headroom alone, while
       both move the XN copy pole and the worst phase sample at the hot
       crossing.
     - serious
     - The copies are not changed. The levers tried first were the sinks
       and the sources at Z, which carry more of the noise.
     - phase_samples row at both crossings, unchanged.
   * - N6
     - MI2N and MI2P degenerated by 0.35 V, their gates on a new line VBD
       from a quarter-size replica (attempt 2).
     - not kept
     - The buffer's loop fell to 44.3 deg at tt and 43.2 deg at fast, and
       the noise only to 117.5 nV/rtHz, because VBD carried the replica's
       noise four times over.
     - stab and noise benches on the schematic (design note Noise floor of
       the DCCII and the attempts on it, section 3).
   * - N7
     - As N6 with a full-size replica at 20 uA (attempt 3).
     - not kept
     - 114.6 nV/rtHz, but the buffer's loop at 44.0 deg at tt and 42.9 deg
       at fast.
     - same note, section 4.
   * - N8
     - The sources on VBP degenerated by 0.11 V with VCP lowered alike
       (attempt 4).
     - not kept
     - 113.8 nV/rtHz, but the X-source cascodes at -70 mV of margin at ss,
       3.0 V, 85 C, wcs with Y at VCM plus 0.35 V.
     - op bench of signoff/apf_phase.toml at rc_slow_hot (same note,
       section 5).
   * - N9
     - Offset: MI2N and MI2P at four times their area (16 um by 4 um).
     - not kept
     - 9.35 mV against 10.37 mV on the schematic, but the XP loop at
       48.9 deg and the buffer's loop at 47.7 deg at ff, 3.6 V, -40 C, bcs.
     - offset bench with 30 samples and stab bench on the schematic (design
       note Output offset: attempts on the largest groups, section 3).
   * - N10
     - Offset: MI2N and MI2P at twice their area.
     - not kept
     - 9.71 mV, with the buffer's loop at 49.8 deg at the same crossing.
     - same note, section 4.
   * - N11
     - Offset and noise: the copies' degeneration doubled to 4 kOhm.
     - not kept
     - 9.37 mV and 116.4 nV/rtHz, 0.09 deg more at the hot crossing, but
       the XP loop at 49.8 deg at the cold fast crossing.
     - same note, section 5.
   * - N12
     - Offset: the bias cell's NMOS mirrors at four times their area.
     - not kept
     - 10.23 mV, within the sampling error of 30 samples.
     - same note, section 6.
