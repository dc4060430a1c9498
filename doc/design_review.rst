=============
Design review
=============

1. First review of the plan
===========================

The plan was reviewed before any design work by working concrete cases through it at the worst corner. The findings, the fixes made to the plan and the test or run that covers each one are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 5 35 10 25 25

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - With a fixed follower gate bias, the constant-gm current rises about 1.8 times at the hot crossings, and the followers' current sources and the output tails run out of headroom at slow_hot.
     - serious
     - vg_buf comes from a replica follower, so the current sources see a fixed V_cs. The tail current is a blend whose product with rppd is nearly constant.
     - The thd bench prints the least margin above the knee (PSP vsat) of every current source, tail, pair and bias device over the last 16 periods of a full-scale quadrature tone. The own row headroom holds it to 50 mV at the five corners in CI, and the crossings run by ``make crossings`` pass with 61 mV or more ("Operating points", sections 2 and 3).
   * - R2
     - An output pair with gm Rs of 2 reaches -40 dBc at slow_cold, and more degeneration with a rising current puts the pair in triode at slow_hot.
     - serious
     - The pair runs near weak inversion with gm Rs (per side) of at least 3 at its lowest-gm corner, and the gain is set by RL over Rs.
     - thd row at the five corners in CI, and the crossings outside CI.
   * - R3
     - Noise referred to the coherent passband gain reads 6 dB low against the way .noise refers it.
     - serious
     - noise_nv is onoise of port k over abs(Tkk), the worse port. The coherent referral is printed beside it.
     - noise bench. A pytest case on an RC section checks the referral against 4kTR, and the own row rppd_noise checks a bare rppd against 4kTR.
   * - R4
     - A bias that never starts reads as settled, and the function bench passes on a dead circuit.
     - serious
     - The start-up time is taken against the running values from the deck's operating point and reads the run length when a signal never settles. irr_db is printed only when the wanted tone is within 6 dB of the passband gain.
     - Fault startup_open (the start-up device's drain left open) fails the startup row at tt (2.43 us), slow_cold (never settles in the 11 us run) and fast_cold (4.95 us), and signoff reports it caught. At slow_hot and fast_hot the core starts from leakage in 1.26 and 0.66 us, so the fault is seen only at the other three corners. The design was not weakened to make it show there, and the README and the datasheet's limitations say so. pytest cases for a dead circuit and for a signal that never settles.
   * - R5
     - At typical, 10 MHz lies 1.6 % above the middle notch, so the model's figure is ill-conditioned against small RC errors.
     - serious
     - The model's RC products are fitted from the RCPF block's own notches to 0.1 %, with trapezoidal integration at 0.5 ns or less.
     - The model bench at the five corners of the sign-off run: every image notch of the fitted core within 0.009 % of the extracted block's (own row model_fit), and the model within 0.06 dB of the transistors at tt (61.97 against 62.03 dB), a margin of 2.94 dB on the 3 dB row. pytest cases on a symmetric ideal core with the schematic's element values: a middle C of +1 % and -1 % gives the analytic -5.40 and +17.74 dB within 0.1 dB at a 0.1 ns step. Those element values (260 ohm per square and 1.5 fF/um2, without rppd's heads) put the middle notch at 9.885 MHz, 1.16 % under 10 MHz. With the kit's equations the poles sit at 5.97, 9.84 and 16.23 MHz, and the analytic product then gives the review's figures (-4.17 and +8.48 dB, computed outside the tests). At 0.5 ns the trapezoidal rule moves the tone by 8.2e-5, 0.46 dB in the -1 % case, so that check runs at 0.1 ns ("Design notes", section 6.4).
   * - R6
     - A fault planted in the RCPF schematic stops reaching the benches once the core is drawn.
     - moderate
     - Both circuit faults sit in netlists that stay simulated: the start-up device in ppf_bias, and the Q buffer's outputs exchanged in ppf_top.
     - Faults startup_open and q_buffer_exchanged, both caught.
   * - R7
     - The image-rejection budget mixed rows and summing rules.
     - moderate
     - One column per row, systematic terms linear and random terms RSS at 3 sigma.
     - The ac bench's 30 mismatch samples at tt, worst 53.63 dB at 10 MHz with the core extracted, against 4000 samples of a nodal Monte Carlo of the RCPF alone with the kit's mismatch equations and 300 ngspice samples of the RCPF schematic alone (datasheet, section 8). With the core driven through the super source follower's 20 ohm and loaded by the output stage's 327 fF, the nodal run puts the R ratio term at 1.12e-3 and the C ratio term at 9.5e-5 at 3 sigma, against the budget's 1.2e-3 and 1e-4 (9.4e-4 and 9.3e-5 with the former 180 ohm and 89 fF), and its mean worst of 30 samples at 57.3 dB against 57.0 dB in ngspice.

2. Second review of the plan
============================

A second review worked four more cases through the plan by reading alone. Each was checked here with the shortest simulation that shows it.

.. list-table::
   :header-rows: 1
   :widths: 5 35 10 25 25

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - The start-up figure timed only the core current, so a slow or dead second loop, or a slow bias node, would pass.
     - serious
     - startup_us is the latest time at which the core current, pbias, ntail and vg_buf have all settled. The bias now has two self-biased loops, the core and the Vbe/R loop, each with its own start-up, and the third start holds both at zero current.
     - startup bench and its pytest cases, with the Vbe/R loop watched at eb. The first runs of this bench found vg_buf settling in 3.2 us at slow_cold, which was fixed ("Design notes", section 1.5). With the Vbe/R kick left open the bench reads 5.9 us at slow_cold ("Design notes", section 1.12).
   * - S2
     - A reversed Q output changes no magnitude, so every row passed.
     - serious
     - The wanted order is stated (out_q leads out_i). The ac and function post scripts print the phase of P2 over P1 and warn outside 90 +- 30 degrees, and the own rows output_order and function_order hold it to 80 to 100 degrees. The scripts do not exit non-zero here, because a voided run would hide the rejection figures.
     - Rows output_order and function_order at every corner. pytest cases with out_q negated.
   * - S3
     - Gain, degeneration and a 0.3 V load drop leave the output pair without headroom at ff, 125 C and 1.08 V.
     - serious
     - The RCPF carries the gain (lowest pole first, R rising from 2.5 to 5 kohm, so each stage loads the one before it lightly), the output stage is set near 0 dB with gm Rs of at least 3, and the tails use a wider unit at L = 0.5 um.
     - The crossing ff, 125 C, 1.08 V is now the fast_hot corner, run in CI. With the gates biased apart from the RCPF (D1), THD is -62.1 dBc there and the pair keeps 88.1 mV at the tone's peak (sign-off run, core extracted).
   * - S4
     - A model with one RC product per stage gives identical phases and cannot follow the extracted core's asymmetry within 3 dB.
     - serious
     - The model will carry separate R and C values for each phase and the phase-to-phase capacitances, fitted to the extracted block's complex T11, T12, T21 and T22 at the same corner.
     - The model carries a separate R and C for each phase of each stage, the capacitance of every node to ground and between nodes, and the substrate net, read from the extracted netlist at each corner, and agrees with the transistors within 0.06 dB at all five corners (model bench, sign-off run).

3. Review of the first cut
==========================

The first cut was reviewed once it had landed, on the circuits as built and on the plan for the drawn core and the model. The reviewers worked with nodal models of the ideal RCPF, one-device operating points and reruns of the benches at the crossings, and ran the measurement code on ideal networks. Each finding was checked against the runs before the plan was changed, and no requirement was eased. The findings, the fixes and the test or run that covers each one are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 5 35 10 25 25

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - With the pair's gates at the RCPF common mode, no single V_cs places both the pair and its tails at the two hot crossings: the pair read -14.0 mV at ff, 125 C, 1.08 V and the tails 23.4 mV at ss, 125 C, best-case R and C.
     - serious
     - Each gate is coupled through 2 pF of cap_cmim and biased through 250 kohm of rhigh from vg_pair, a replica of the pair device over 2 ntail units in rppd, so the tail drains sit at 0.34 to 0.39 V at every corner ("Design notes", section 3.4).
     - The headroom row at the five corners, with fast_hot among them, and ``make crossings``: least margin 72.4 mV (buffer current sources at slow_hot), pair 88.1 mV at fast_hot, tails 67.2 mV at the ss crossing, all with the core extracted. irr_band reads 44.85 dB or more.
   * - D2
     - The core cascode's room was split by a fixed ratio, so MN2C read -7.8 mV and MN8 18.8 mV at ss, 125 C, best-case R and C, and MN2 11 mV at fast_hot.
     - serious
     - The cascode gate comes from its own small diode MN3 standing on rb, the core mirror is wider, and the core family runs at a quarter of its former density ("Design notes", sections 1.8 and 1.9). The ntail blend uses Vbe/RV in place of Vgs/R (section 1.10).
     - The headroom row's bias group at the five corners and the crossings, least 73.1 mV (MN2 at ff, -40 C, worst-case R and C). The startup bench prints the tail product, within -3.2 and +6.4 % of typical.
   * - D3
     - The thd bench's Q source held 0.2 V before its delay, so a step entered the Q port at power-up, and the analysis window was still settling with the input coupling at slow_cold (THD -56.1 dBc there).
     - moderate
     - Both tones start from zero, Q a quarter period early at phase 0. The window ends at 12.5 us, five times the input coupling's 1.40 us decay at slow_cold plus 1 us for the output stage's coupling ("Design notes", section 4.6).
     - thd bench at slow_cold, ending at 12.5 us and at 20 us: -60.24 and -60.23 dBc on the first-cut output stage, and -69.87 and -69.89 dBc on the final circuit with the core extracted ("Design notes", section 4.6).
   * - D4
     - The residual stimulus fit had no reference response, so the filter's own finite rejection was read as stimulus error (an exact stimulus on an ideal network of 34.6 dB fitted -0.41 %).
     - serious
     - The fit compares the measured port-2 responses with a reference response of the same filter and reports the factor on port 2's drive that makes them agree. The ac bench has no such reference, so it prints no fit figure ("Design notes", section 4.7).
     - pytest cases on ideal one- and two-stage networks of finite rejection: an exact stimulus fits 0, and 0.5 % and 3.5 degrees, each in both signs, are recovered within 0.05 % and 0.05 degrees. A missing or garbled reference fails.
   * - D5
     - For a network with four-fold phase symmetry, symmetric source, load and shunt impedances drop out of the image rejection, so a symmetric slip in a block that the model is fitted from moves neither the model's image rejection nor the agreement row.
     - serious
     - The model bench also prints the model's passband gain, held by the own rows model_gain_low and model_gain_high to 0 plus or minus 3 dB. The model's fault is a block slip that moves that gain, entered once against the gain row on transistors and once against the model's gain row.
     - Fault outstage_loads_long (both output-stage loads drawn 9.95 um long in place of 5.95 um) fails gain_high on transistors (5.01 dB at slow_cold, four corners outside) and model_gain_high (4.76 dB at slow_cold, four corners outside), and signoff reports both entries caught. The clean model's gain reads 0.11 to 1.59 dB, and its image rejection agrees with the transistors within 0.06 dB at all five corners.
   * - D6
     - Full-size dummy units round each array would take more area than the core's budget (115,000 um2 for three 6 x 6 arrays before any resistor or wiring).
     - moderate
     - Each array is ringed by 5 um dummy strips of MIM with both plates on vss. Top plates are routed in TopMetal2 and bottom plates in Metal4 under the array.
     - The own row core_area in signoff/ppf_rcpf.toml: 95,277 um2 against 100,000 um2 with the bank switches drawn (``signoff run signoff/ppf_rcpf.toml --only drc,lvs``).
   * - D7
     - pip refuses to install into a distribution's own Python, so the set-up failed on a fresh machine.
     - moderate
     - The set-up makes a virtual environment in build/venv, installing python3-venv with apt-get where it is missing, and every Python step runs from it ("Design notes", section 4.8).
     - ``.ci/run`` in a fresh clone with only the system's python3 (3.13.5) on PATH and an empty HOME passed whole in 2 min 23 s: 133 pytest cases passed, ``signoff run`` ended SIGNOFF OPEN on polyphase.toml (only the model row open) and SIGNOFF PASS on ppf_rcpf.toml.

4. Review of the signed-off filter and the plan for the modes
=============================================================

The filter was reviewed again once the specification had been built and signed off, on the circuits and waveforms as built and on the plan for a power-down mode, a second band and each leaf judged alone ("wakiq-polyphase architecture", section 12). The reviewers used a nodal model of the extracted core and the kit's model cards, and read the sign-off run's waveforms at slow_cold and fast_hot. No requirement was eased. The findings, the fixes and the test or run that covers each one are listed in the following table. The runs named are ``signoff run signoff/polyphase.toml`` on this circuit (core extracted, other blocks on their schematics) unless another is given. The second band was built afterwards, and the covering runs of E1 to E3 are those of the built band.

.. list-table::
   :header-rows: 1
   :widths: 5 35 10 25 25

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - E1
     - Bank switches sized for 0.5 degree would put about 1.75 fF/um on every core node, 5.5 % of each stage's C, and take the band-1 gain at fast_hot from -1.87 to about -3.2 dB and the noise at typical to about 40 nV/rtHz.
     - serious
     - Switches sized for omega Ron C_bank of about 0.035, with each bank's Ron in the model, and the output stage's noise lowered and its gain raised before the banks are added. This step makes that room: the noise at 10 MHz falls from 36.8 to 27.2 nV/rtHz and the gain lies within -0.34 and +1.77 dB ("Design notes", notes 2.3 and 3.6).
     - Every band-1 row with the switches in the circuit and the core extracted, at the five corners. The switches are 88, 40 and 16 um wide, omega Ron C_bank 0.029 at 14 MHz at slow_cold, the highest Ron (model bench). The band-1 gain reads -0.33 to 1.86 dB (gain_centred_low and gain_centred_high met) and the noise 27.3 nV/rtHz at tt (noise_margin met), with the output stage's Rs at 856 ohm ("Design notes", note 9.7). The model carries each bank's Ron and meets its band-1 rows (model_agreement 0.05 dB at worst).
   * - E2
     - Band 2 halves C but not the core's fixed capacitances, which then weigh twice, and reads about -3.5 dB at fast_hot and 38.6 to 41.0 nV/rtHz at 20 MHz.
     - serious
     - The gain is raised and centred and the noise lowered before band 2 is built. The buffer became a super source follower, whose 20 ohm output resistance removes most of its 1.1 to 1.6 dB loss into the core, and the output stage runs at 400 uA a tail with an 8 pF gate coupling.
     - Band 2's own rows at the five corners with the core extracted: gain -1.31 to 1.17 dB over 14 to 28 MHz (gain2_low and gain2_high), noise 28.2 nV/rtHz at 20 MHz at tt (noise2), THD -56.0 dBc at worst (thd2), and the model's band-2 gain -0.76 to 0.76 dB (model_gain2_low and model_gain2_high).
   * - E3
     - An off bank is a shunt from the stage's input phase to AC ground, so shrinking the fixed part to make up for it raises every band-2 notch by 6 to 9 % and the floor falls to 40.5 dB at fast_cold.
     - moderate
     - The fixed part and the bank are each exactly half of the present capacitor.
     - Band 2's image rejection over 14 to 28 MHz, 44.88 dB at worst over the five corners for the whole filter (irr_band2) and 44.88 dB for the core alone (core_irr_band2, ``signoff run signoff/ppf_rcpf.toml``). The model's band-2 notches, with band 1's fitted R, lie within 0.045 % of the extracted core's at every corner (model bench), and the model meets the transistors within 0.10 dB at 20 MHz (model_agreement2).
   * - E4
     - The power-down clamps turn the start-up's sense device MS1 fully on. With the start node free MS3 bridges the clamps (about 100 uA), and with it held at vss MS1 alone still sinks 1 to 2.5 uA.
     - moderate
     - MS1's branch is opened by the series PMOS MS7, off while pd is high, and MS8 holds the start node at vss. The core's gates, the Vbe/R loop, pbias, ntail, vg_buf and vg_pair are all clamped, and the pair replica's path is opened ("Design notes", notes 1.17 and 1.18, 2.7 and 2.8).
     - Own rows pd_current (0.53 uA at tt against 1 uA, with 0.05 to 42.4 uA printed over the corners) and wake (0.41 to 0.82 us against 2 us at the five corners) from the powerdown bench. Fault pd_sense_unswitched (MS7 left out) draws 2.16 uA at tt and is caught by pd_current.
   * - E5
     - The Vbe/R loop's start-up let go and took hold again at slow_cold, its gate node falling from 0.77 to 0.47 V twice before it settled, and that settling set the worst start-up time (0.76 us).
     - moderate
     - MS5 became a copy of the loop mirror MN11, so the kick clears once the loop carries a tenth of the feed, five times under its running current, and MS6 became weaker, so the loop does not fall back after release ("Design notes", note 1.16).
     - Own row kick_off: the kick device's current against the loop's, at the operating point and the end of each start, 0.088 % at worst (fast_hot) against 1 %. The startup bench's waveforms at slow_cold show one kick, and the loop never falls under 0.985 of its running current once it has reached it (startup bench waveforms, read once on the circuit before the output stage was redesigned, which leaves the loop as it was). The crossings read 0.088 % at worst (``make crossings`` on this circuit).
   * - E6
     - The noise row had the least margin (36.8 nV/rtHz against 40), and the gain spread 2.0 dB over the corners against the 1.5 dB budget. By contributor at 10 MHz the output stage gave 29.0 nV/rtHz, the RCPF 21.7 and each buffer 4.6.
     - moderate
     - See E1 and E2. The output stage carries twice its current with half its Rs and RL, gm Rs/2 kept near 2.9 at fast_hot as before, and its gate bias resistor's noise falls with the larger coupling. The buffer's gain into the core is now -0.36 to -0.51 dB.
     - noise bench at tt: 27.2 nV/rtHz, by contributor in "Operating points", section 4 (before and after). The gain spread is 2.1 dB over the corners and the band, still outside the 1.5 dB budget, and is centred by the own rows of E1.

5. Review of the margin redesign and power-down
===============================================

The margin redesign and the power-down mode were reviewed once they had landed, on the new netlists and on copies of the sign-off decks rerun with more nodes saved: power-up and wake-up at the five corners, the function bench with pd falling at 12 us, an operating point with the buffer's sink and pull-down currents, and 200 mismatch samples at tt with the core extracted. No requirement was eased. The findings, the fixes and the test or run that covers each one are listed in the following table. The runs named are ``signoff run signoff/polyphase.toml`` on this circuit (core extracted, other blocks on their schematics) unless another is given.

.. list-table::
   :header-rows: 1
   :widths: 5 35 10 25 25

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - F1
     - The wake row timed the bias core and the outputs' common mode, neither of which sees the signal. The followers' gates were held at vdd in power-down and took 0.37 to 1.9 us to come down through their 95 kohm bias resistors, and in the 8 periods from 1.2 to 2.0 us after pd fell the gain at slow_cold was -5.86 dB against 1.52 dB from AC, with 34.8 dB of image rejection, while the wake row read 0.82 us.
     - serious
     - The followers' gates, the RCPF and the output pairs' gates are held at one static level in power-down (F6 to F8), and the powerdown bench carries a 10 MHz tone on each port and judges the filter after the edge ("Design notes", notes 8.1 to 8.4).
     - Own rows wake_irr (45.2 to 61.8 dB against 32 dB) and wake_gain (0.012 to 0.157 dB from the running gain against 0.5 dB) at the five corners, in the 8 periods that end 2 us after pd falls. The 8 periods that end 1 us after the edge are printed without a row: there the gain is still 0.65 to 11.3 dB low and the rejection 30.9 to 39.8 dB. The wake row stays (0.41 to 0.79 us).
   * - F2
     - The buffer's pull-down MZ had its gate on vg_buf, so it conducted in use, 0.21 uA at slow_cold to 10.8 uA at fast_cold, beside the sink's 114 to 303 uA, with no designed value.
     - moderate
     - The buffer takes pd, and MZ's gate is on it.
     - "Operating points", section 5: MZ carries 0.16 pA to 10.7 nA in use over the corners (scratch operating point). The buffer's own rows and the whole filter's rows at every corner.
   * - F3
     - The worst of 200 mismatch samples at 10 MHz fell from 55.24 to 52.78 dB with the new buffer and output stage, and nothing said which devices set it.
     - moderate
     - A mismatch split: the same seeded samples with mismatch on one block at a time, set by the kit's per-instance mm_ok in a copy of the netlist.
     - ``make mismatch-split`` outside CI, its table in "Operating points", section 6: 53.81 dB worst at 10 MHz with every block on, 54.47 dB for the core alone and 57.87 dB for the buffers. The core's rppd set it. The aim of 55 dB is not met, and the wider bars that would reach it are left for the redraw of the core with the second band's banks.
   * - F4
     - benches/buffer_fixture.inc carried its own copy of the bias core, so a change to the bias cell did not reach the buffer's benches.
     - moderate
     - The buffer benches instantiate ppf_bias from its schematic netlist, with pd at vss, and the model bench's deck wrapper resolves the include.
     - The buffer configuration's rows, run with this bias cell, whose power-down devices changed in this step.
   * - F5
     - run.log, the log of an ngspice run that found no deck, was committed at the root.
     - minor
     - Removed. Logs stay under build/.
     - git ls-files.
   * - F6
     - A held copy of vg_buf cannot come near its running level within the power-down current, and a switch across the bias resistors would have to slew their charge after the edge.
     - serious
     - vg_buf carries a static rhigh divider at 0.423 of vdd (5.1 Mohm at tt, 0.24 uA), and MW1 opens the replica follower's path in power-down, so the divider holds vg_buf and the followers' gates. The hold lies within 0.10 V of the running vg_buf at tt, slow_cold and fast_cold, and leakage at 125 C pulls it 115 and 359 mV under at slow_hot and fast_hot ("Design notes", note 8.6).
     - wake_irr and wake_gain at the five corners, and pd_current (0.62 uA at tt against 1 uA).
   * - F7
     - With the followers' gates held low the followers conduct into their held drains, so the class-AB current source MC would carry current in power-down through its unclamped gate network.
     - serious
     - MKp and MKn hold pg at vdd and MKb holds nbias at vss. ME and MG are four times as wide and MR and MB twice, MC's current unchanged, so pg is within 10 mV of running 0.6 us after the edge at slow_cold. MC's gate itself is within 10 mV only 2.7 us after the edge there, because the follower's drain rises from vss through the Miller-multiplied CX ("Design notes", notes 8.2 and 8.3).
     - pd_current at tt, and wake_gain at slow_cold (0.157 dB).
   * - F8
     - With the followers held near their gate level the RCPF falls under its running level in power-down, and its rise after the edge reaches the pair gates through 8 pF. The old vg_pair also dipped 0.33 to 0.43 V under running for 0.4 to 0.8 us after the edge, because MD12 closed before MP8 carried current.
     - serious
     - MW2 ties vg_pair and MYp and MYn tie each buffer's outputs to the held vg_buf, so each gate coupling holds about zero charge, against its running charge of 0.126 V at tt and -0.035 V at slow_cold. MD12 takes its gate from pr, which MQ1 raises only once MP7 and MP8 conduct ("Design notes", notes 8.1 and 8.4).
     - Own row pair_gate at the five corners: the pair gates never rise above vdd across either edge (margin 100.4 mV or more against 0). The bench prints the gates' peak (0.71 to 0.99 V) and the tails' lowest Vds after the edge (12 mV at slow_cold for a few hundred nanoseconds, before the buffers lift the RCPF, and 46 to 201 mV elsewhere).
   * - F9
     - A start from the operating point with pd high is not shown to be the powered-down state by the supply current alone, and ngspice solves a pd source written dc 0 with a PWL with pd low.
     - moderate
     - The bench sets pd's DC value to vdd and accepts the start only when pd is at vdd, rb is under 1 mV, ng under 10 mV, pg within 10 mV of vdd and the supply current under 1 % of running. At fast_hot the core's leakage first failed the check, and MD14 and a wider MD4 now hold rb and pg ("Design notes", note 8.5). pd_current reads the settled state and the 12 us power-up's figure is printed beside it.
     - The bench's start check at every corner, and the pytest cases in tests/test_powerdown.py that fail a start with pd low and one with the core running.

6. Findings on the released filter
==================================

.. list-table::
   :header-rows: 1
   :widths: 5 35 10 25 25

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - G1
     - "Datasheet", section 7.5 promised vg_buf within 2 % of its own value; the benches time pbias and vg_buf as their drop from vdd, about twice as wide a band at slow_cold.
     - minor
     - The sentence says what is timed.
     - "Datasheet", section 7.5.
