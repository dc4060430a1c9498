============
Design notes
============

Each design failure met on the way to the first cut is noted here with its cause and its fix. Figures are from the schematic netlists, in the run named in each note.

1. Bias
=======

1.1 pbias copy 23 % high
------------------------

The first core ran its NMOS devices in weak inversion at L = 1 um, and the copy that sets pbias sat at a drain voltage far from the diode's, so DIBL raised it by 23 % (block bench of ppf_bias alone, not kept in the project). The core NMOS devices moved to long channels and the pbias copy (MN6) takes 0.9 of the core current, and the followers now carry 245 uA at typical (startup bench, signoff run).

1.2 Core current follows the supply
-----------------------------------

The 50 us supply ramp of the startup bench read 2.6 us at typical, against 2 us. The core started at once, but its current rose 4 % between 1.08 and 1.2 V, so it only came within 2 % of its running value late in the ramp. A DC sweep with the drain of MN2 held by an ideal source showed that the drain voltage of MN2, which follows vdd, was the cause. K was raised from 4 to 8 at L = 8 um, and MN2 got a cascode (MN2C) biased by a diode (MN1C) stacked on MN1, so its drain sits near ng at any supply. The core now moves 1.1 % from 1.08 to 1.2 V at typical (scratch DC sweep of ppf_bias alone), and the start-up row reads 1.27 us at worst (signoff run, slow_hot).

1.3 Start-up sense drew current from the core
---------------------------------------------

At fast_cold the start sense MS1 stayed on in normal running, because pg - ng rises with the supply, and drew 0.5 uA out of the core's diode node. This added 4 % of supply sensitivity at 1.32 V. MS1 became a 0.5/10 um device and MS2, which clears the start node, was made 20 times stronger.

1.4 ntail times rppd rose 30 % at slow_hot
------------------------------------------

ntail was the core current plus Vgs/R from a 2/1 um diode (MN3). That diode ran in strong inversion at a current that itself rose with temperature, so its Vgs rose with temperature too, and the blend was PTAT (0.80 to 1.41 of typical over the corners and crossings). MN3 is now 20/1 um, in weak inversion where Vgs falls with temperature, and ntail is 0.25 of the core current plus Vgs/R. The startup bench prints the product of an output tail's current and a 2 x 20 um rppd bar (tail_ir_v). Against typical it reads -15 % at slow_cold, +3 % at slow_hot and +1 % at fast_cold (signoff run), and -12 % to +9 % at the crossings (``make crossings``). The 10 % goal was still missed at the cold slow corners, where the tails' drains sat lowest and their L of 0.5 um let the current drop. Notes 1.10 to 1.12 close it.

1.5 vg_buf settled in 3.2 us at slow_cold
-----------------------------------------

After power-up the four coupling networks of the buffers discharge through their rhigh bias resistors (95 kohm at typical) into vg_buf. With rhigh at its cold, worst-case value this took several microseconds. The current flowed through the replica follower and changed the current in RC, which sets V_cs, so vg_buf moved by 30 mV. The replica follower now runs at a quarter of a buffer follower's current, and V_cs is made by 100 uA through 2.7 kohm, so the same disturbance moves vg_buf by a few millivolts.

1.6 V_cs followed the supply
----------------------------

With the 50 us ramp at slow_cold, V_cs still rose 5 % over the last 90 mV of the ramp, because MN7, the 100 uA copy of ntail at L = 0.5 um, sees the full supply on its drain. MN7 got a cascode (MN7C) on ngc, and V_cs now moves 5 mV over the same range (scratch DC sweep of ppf_bias alone).

1.7 Cascode in triode at slow_hot
---------------------------------

MN2C, the core cascode, was 43 mV into triode at slow_hot, because the core's PMOS diode drops more at 125 C and leaves less room between pg and Rb. The PMOS mirrors became 40/1.5 um, which lowers their Vsg, and MN1C was sized 1.25 times MN2C to share the room. MN2 and MN2C now keep 54 mV and 68 mV at slow_hot (thd bench, signoff run). Longer PMOS mirrors (L = 4 um) were tried first, but their 9 pF on pg slowed the core's start to 1.4 us at typical.

1.8 Cascode room split by a fixed ratio
---------------------------------------

With MN1C sized 1.25 times MN2C, MN2's drain sat at Vgs(MN2) plus a fixed offset above Rb, which follows Vth while MN2's knee does not. MN2 kept 11 mV at fast_hot and MN2C -7.8 mV at ss, 125 C, best-case R and C, where the whole room between pg and rb was 0.405 V against 0.45 V needed by the two devices (thd bench). The core mirror became 120/1.5 um and the core NMOS devices 40/4 and 320/4 um, which lowers Vsg(MP1), the drop on Rb and the knees, and the cascode gate now comes from its own small diode MN3 (0.5/1 um at a quarter of the core current) standing on rb. MN2 then keeps Vgs(MN3) - Vgs(MN2C), a difference of two devices of one type and length, and reads 157 and 173 mV at the two hot crossings, MN2C 215 and 102 mV (thd bench, ``signoff sim``).

1.9 Replica follower sink at its knee
-------------------------------------

MN8 kept 18.8 mV at ss, 125 C, best-case R and C, because the L = 8 um core family ran at about 9 uA per square and its knee reached 0.29 V under a vg_buf of 0.31 V (scratch operating point). The core unit at 40/4 um lowers the family's density by four, and MN8 now reads 133 mV there (thd bench).

1.10 Vgs/R blend bound by the Vth spread
----------------------------------------

A fit of the core's PTAT current blended with any one Vgs/R current of an NMOS or PMOS device, over the five corners and four crossings, left at best 11.8 % of spread in ntail times rppd, because the kit's ss and ff corners move Vth by about 45 mV on a Vgs near 0.3 to 0.45 V (scratch fit of device operating points, not kept). The tails' mirror error had hidden part of it: the ntail unit itself read +23 % at ss, 125 C, best-case R and C. The CTAT part is now Vbe/RV from the substrate pnp pnpMPA, whose hbt corners move Vbe by about 3 mV, and ntail is 0.42 of the core current plus Vbe/RV. The tail product reads -3.2 to +6.4 % of typical over the corners and crossings (startup bench, ``signoff sim``).

1.11 Vbe/R loop fed from its own current ran away
-------------------------------------------------

The first Vbe/R loop fed Q1 and RV from a mirror of its own loop current at three times that current, so the loop gain was three and the circuit either latched high or relaxed between two states (scratch transient). With RV on the side of the diode-connected PMOS, a fixed feed also regenerates. RV now sits beside MP11, Q1 beside the diode MP10, and the feeds come from one ntail unit (MN14), so the loop sees only the small difference between MP15 and MP14.

1.12 Vbe/R loop start-up sensed at a low node
---------------------------------------------

Sensing gn, which sits near 0.1 V at 125 C, left the kick on in normal running and the loop oscillated (scratch transient). The start-up now compares a tenth of the feed (MS4) with a copy of the loop current (MS5), and kicks gp only while the loop carries less. With the kick left open the slow_cold start reads 5.9 us (``signoff sim`` of the startup bench with the drain of MS6 left open), and with it 0.77 us.

1.13 ntail subtraction at a 0.21 V drain
----------------------------------------

MN13 takes the loop current back out of ntail, and at fast_hot ntail sat at 0.21 V with the 16/2 um unit, so MN13 had 41 to 51 mV over its knee, and widening it shifted the subtraction by 7 % (scratch operating points). The ntail unit became 6/2 um, which raises ntail to 0.31 V there, and MN13 now reads 145 mV (thd bench).

1.14 Vbe/R loop collapsed on the slow supply ramp
-------------------------------------------------

With a 10 um2 pnp, Vbe reached 0.87 V at -40 C, so at 90 % of 1.08 V the feeds had 0.1 V left and ntail and vg_buf settled late. The 50 us ramp read 2.13 us at slow_cold and 2.30 us at ss, -40 C, best-case R and C (startup bench). Q1 became 40 um2 and the feed mirror 80/2 and 100/2 um, and the same starts read 0.77 and 0.71 us.

1.15 V_cs flat over temperature
-------------------------------

With the flat ntail, V_cs no longer rose at the hot corners, where the followers' current sources carry 1.7 times their typical current. Their margin fell to 8.8 mV at fast_hot (thd bench). MP6 was removed, so RC carries the replica follower's current as well as 8 ntail units, and V_cs reads 0.257 V at slow_cold and 0.341 V at fast_hot. The current sources keep 56.8 mV at slow_cold and 91.1 mV at fast_hot.

1.16 Vbe/R start-up at its trip point
------------------------------------

At slow_cold the loop's start-up let go and took hold again four times before the loop settled, and the start-up row read 0.76 us there (``signoff sim`` of the startup bench). MS5, a fifth of the loop mirror, and MS4, a tenth of the feed, cleared sv once the loop carried half the feed, while the running loop carries 0.51 of the feed at slow_cold. sv therefore sat at 0.28 V in normal running, on the comparator's edge, and each overshoot of the loop released the kick and each undershoot fired it again (scratch transient of the startup deck's first run). MS5 is now a copy of MN11, so the kick clears once the loop carries a tenth of the feed, five times under its running share, and sv sits at 7 to 8 mV. With the kick MS6 kept at 1/0.5 or 1/2 um the loop still fell back to 0.68 or 0.83 of its running current after the release at slow_cold (scratch), so MS6 became 1/5 um. Every start now fires the kick at most once, and the loop current stays above 0.985 of its running value once it has reached it. The kick current reads at most 0.088 % of the loop current (fast_hot, where the old kick left 0.55 %), and the start-up 0.70 us at slow_cold (startup bench, ``signoff sim``) and at most 0.69 us at the crossings (``signoff sim sweeps/crossings.toml startup``), both before the output stage's redesign. With vg_pair timed as well and the final output stage, the sign-off run reads 0.87 us at slow_cold and ``make crossings`` 0.85 us at worst.

1.17 Start node below vss at wake-up
------------------------------------

The first power-down cut put the series switch MS7 between pg and the source of the start sense MS1. While pd was high MS1's source sat at 0.29 V, so at wake-up the 0.5 by 10 um channel of MS1 formed as its source rose and drew its charge out of start, which fell to -0.38 V at fast_cold and forward-biased the junctions on that node (powerdown bench in a scratch copy with start saved). MS7 now sits on MS1's drain at minimum size. MS1's channel stays formed while pd is high, and start dips by 7 mV.

1.18 Replica switch raised the tail drains
------------------------------------------

The switch MD12, which opens the pair replica MN10 and RR while vg_pair is held at vdd, was first 20/0.13 um. In series with RR it dropped 1.15 mV at fast_hot, which raised the tail drains and moved the tails' least margin from 84.86 to 85.84 mV (thd bench, ``signoff sim``, against the same bench before the change). At 80/0.13 um it drops 0.29 mV, and the margin reads 85.11 mV.

2. Buffer
=========

2.1 Current-source knee margin 20 to 32 mV
------------------------------------------

The buffer's current source, 400/0.5 um at 250 uA with V_cs of 0.25 V, kept only 20 to 32 mV above its knee at the peak of a full-scale tone at typical. The source was widened to 900/0.5 um, with the pbias reference scaled with it, and V_cs was raised to about 0.28 V. The least margin is now 65 mV at slow_hot and 72 mV at typical (thd bench, signoff run).

2.2 Gain near the bottom of its window
--------------------------------------

At 250 uA the follower reaches gm/I of about 22, and the RCPF's input is about 1.3 kohm at 14 MHz, so the buffer reads -1.50 dB at 14 MHz at typical and -1.69 dB at slow_cold (ac bench, signoff run). This is at and past the edge of its -1.5 to -0.3 dB budget. The RCPF with R rising from 2.5 to 5 kohm carries the gain instead, and the whole passband sits at +0.28 to +1.42 dB.

2.3 Second harmonic on each output
----------------------------------

The buffer bench, one buffer alone into the core's input impedance, read the worse single-ended THD of the two outputs at -44.51 dBc at tt, -38.97 dBc at slow_cold and -44.74 dBc at fast_cold, against the -45 dBc row of the buffer alone (``signoff run signoff/ppf_buffer.toml``, schematic). The whole filter showed the same at ph0. The follower's current was its source's current less the current that the core draws, about 61 uA in amplitude against 157 uA of bias at slow_cold, so its Vsg moved with the load. The harmonic has the same phase on both outputs, so it cancelled in their difference and in the output stages. Ideal current sources changed nothing, and twice the current gave only -48.4 dBc at slow_cold.

The follower is now the input of a super source follower. A sink MS holds its current at about 190 uA (tt), and its drain d drives the shunt device MH and, through CX, the gate of the current source MC, so the load current is shared by MH and MC and the follower's own current moves by about 10 uA. The buffer bench reads -68.5, -63.1, -59.8, -65.6 and -61.6 dBc single-ended and -79.5, -75.2, -73.6, -80.7 and -75.8 dBc differential at tt, slow_cold, slow_hot, fast_cold and fast_hot, with 253 uA drawn by each side at tt (``signoff run signoff/ppf_buffer.toml``, schematic). The loop's output resistance of about 19 ohm (model bench, tt) also removes most of the follower's loss into the core, so the buffer reads -0.36 to -0.51 dB over the band and the corners (ac bench, core extracted).

2.4 Shunt device cut off at slow_cold
-------------------------------------

In the first super source follower the current source stayed on pbias, so the shunt device carried the source's current less the follower's. With 150 uA of 267 uA in the follower at tt, the shunt carried 64 uA at slow_cold against a load current of about 70 uA in amplitude, went off at each peak and gave -36.4 dBc (scratch copy of the buffer bench). Moving current from the follower to the shunt helped (-49.8 dBc at slow_cold with 96 uA in the follower at tt) but raised the buffer's noise from 4.57 to 5.17 nV/rtHz at 10 MHz (scratch copy of the noise bench). The current source's gate now follows d through CXp (3 pF) and sits at its bias through RXp (25 kohm, corner near 1 MHz), so the source and the shunt push and pull the load current and the shunt may idle at 22 uA at slow_cold. The follower keeps 190 uA at tt for noise, and the buffer reads 4.45 nV/rtHz (noise bench, tt, core extracted).

2.5 Follower drain near its knee at the hot corners
---------------------------------------------------

The follower's drain now sits at the shunt's Vgs, so the room between the sink's knee and the follower's is small at 125 C, where the NMOS Vgs spreads by about 0.1 V between ss and ff. With the follower at 320/0.2 um and 99 mV over its knee at slow_hot, the difference of the outputs read -71.8 dBc there against -69.5 dBc before, and a wider shunt that gave the follower room left the sink 40 mV at fast_hot (scratch copies of the buffer bench). The follower became 480/0.3 um, whose drain pulls its Vsg less, the sink 432/2 um at 0.44 uA/um, which lowers its knee, and the shunt 15/0.5 um, which places d between the two. The sinks keep 85.4 mV at fast_hot, the current sources 66.4 mV at slow_cold and the followers 142.7 mV at slow_hot (thd bench, core extracted).

2.6 Phase margin lower in the filter
------------------------------------

With no compensation the loop showed 66 deg of phase margin into the core's input network but 57 deg inside the whole filter, whose core is more capacitive above 100 MHz (scratch loop probe in the ac bench, core extracted, fast_hot). A lead network at d, CD (1.5 pF) in series with RZ (1 kohm), puts the crossing between 100 and 170 MHz. The loop bench reads 87.6 to 93.6 deg (buffer_loop, ``signoff run signoff/ppf_buffer.toml``), the same probe in the whole filter 78 to 86 deg, and a 40 mV input step settles within 2 % in about 5 ns with under 0.2 % of overshoot at fast_cold and slow_cold (scratch transients of the buffer bench). The network costs about 1 dB of THD at slow_cold.

2.7 Outputs pulled to vss in power-down
---------------------------------------

At power-up with pd high, CX coupled d upward as the current source's gate rose to vdd, so the shunt turned on and pulled the outputs to vss, where they stayed with every source off. At wake-up they rose to near vdd while the input coupling recovered, and the step through the output stages' gate coupling held their common mode outside 2 % for 1.48 us at tt (scratch copy of the powerdown bench). A weaker clamp of 0.5/10 um still gave 1.90 us at slow_cold. MZp (0.5/2 um, gate on vg_buf) holds d at vss while vg_buf is at vdd, so the outputs stay high in power-down as before, and the wake-up reads 0.46 us at tt and 0.66 us at slow_cold (powerdown bench). In operation MZp draws 0.2 to 11 uA from d, which only adds to the sink.

2.8 Loop through pbias
----------------------

With RXp returned to pbias and the sinks' reference MR on pbias, d reached pbias through CXp and RXp, and pbias reached d through MR, MB and MS with the wrong sign. The loop bench then showed an open-loop pair of poles near 0.6 MHz at slow_cold, and the loop gain's phase turned by a whole turn before its crossing, so the phase margin read 450 deg (buffer_loop, slow_cold). Each current source now takes its gate bias from its own diode MGp, one of its fingers, fed from nbias by MEp, so pbias carries no signal and MC tracks MS. In power-down the diode has no current and holds MC's gate about 0.14 V under vdd at fast_hot, so the supply current with pd high read 29.8 uA there against 22.6 uA before, and 0.36 uA at tt (powerdown bench, before the output stage's redesign). With the final output stage, whose tails are twice as wide, it reads 42.4 uA at fast_hot and 0.53 uA at tt (sign-off run).

3. Output stage
===============

3.1 Gain 1.3 dB low
-------------------

With RL sized from 2 RL / Rs, the first cut gave -0.53 dB (block bench of ppf_outstage alone, not kept in the project). The bulk of each pair device is on vss, so gmb adds to the degeneration and the gain is about 2 RL / (n Rs) with n near 1.2. RL was raised by 16 %.

3.2 THD at the hot crossing
---------------------------

At ff, 125 C and 1.08 V the pair went into triode at the tone's peak with L = 0.3 or 0.5 um, and THD was -37 dBc (block bench of ppf_outstage alone, not kept). L = 0.15 um holds gm/I at 125 C and raises Vgs, which gives -53.4 dBc there now (``make crossings``). The pair was still 14 mV into triode at that crossing, which note 3.4 closes.

3.3 Tails without room at the slow corners
------------------------------------------

The 16/1 um tails at 200 uA ran in strong inversion with a knee of 0.31 to 0.34 V at 125 C, and kept 7 to 22 mV at slow_hot once V_cs was raised for the buffer. The tail unit became 8/0.5 um (the tails 64/0.5 um), which gives 76 mV at slow_hot.

3.4 Pair and tails sharing one room
-----------------------------------

With the pair's gates at the RCPF common mode, the pair's Vds was V_cs + Vgs(pair) - I RL and the tails' room was vdd - V_cs - Vgs(pair). Vgs(pair) spreads by 0.11 V between ff and ss at 125 C and 1.08 V, so the pair read -14.0 mV at fast_hot and the tails 23.4 mV at ss, 125 C, best-case R and C (thd bench). Each gate is now coupled through a 2 pF cap_cmim and biased through 250 kohm of rhigh from vg_pair, which a replica of the pair device (MN10) sets above 2 ntail units in rppd, so the tail drains sit at 0.34 to 0.39 V at every corner. The coupling corner is 0.16 to 0.47 MHz and its divider costs 0.35 to 0.44 dB, flat within 0.02 dB over 7 to 14 MHz (scratch AC of the whole filter, not kept). The pair read 75.9 mV at fast_hot and the tails 61.4 mV at the ss crossing (thd bench on the schematic core, with the analysis window still ending at 5.2 us). In the sign-off run with the core extracted and the window ending at 12.5 us, the pair reads 88.1 mV at fast_hot and the tails 67.2 mV at the ss crossing (``signoff run signoff/polyphase.toml`` and ``make crossings``).

3.5 Tail mirror ratio against the tail-drain level
--------------------------------------------------

The tails' drains now sit near 0.35 V while the ntail unit diode sits at its Vgs, 0.28 to 0.46 V over the corners. At L = 0.5 um the tails' current moved by about 0.7 % for every 10 mV between the two, which put up to 7 % of error into the tail product (scratch operating points). The tails and the ntail family moved to L = 2 um, which holds the mirror ratio within -3.5 and +2.1 % of typical. The tails read 52.6 mV at slow_hot after the replica resistor RR was raised to 14.6 kohm, where 14.0 kohm had given 42.2 mV (thd bench on the schematic core, window ending at 5.2 us). With the window ending at 12.5 us they read 72.8 mV there (sign-off run, core extracted), because the pairs' gate coupling had not settled by 5.2 us.

3.6 Noise and gain for the second band
--------------------------------------

The output stage gave 29.0 of the 36.8 nV/rtHz at 10 MHz (noise bench, tt, core extracted), and the passband gain spread from -1.87 to +0.14 dB. Doubling the tail current with Rs and RL halved and the pair twice as wide read 31.6 nV/rtHz and lowered the gain by 0.4 dB, because the wider pair loads its 2 pF gate coupling (scratch copies of the noise and ac benches). A pair three or six times as wide at the same current raised gm/I from 18.6 to 24 but lowered the gain further. The gate coupling became 8 pF, which leaves the pair's input capacitance a divider loss of 0.36 dB, and the gate-bias rhigh 125 kohm, whose noise at the gate falls with the coupling's impedance. Each tail carries 400 uA from 32 ntail units, the pair is 280/0.15 um (gm/I 22 at tt), Rs is 870 ohm, so gm Rs/2 sits near 2.9 at fast_hot as before, and RL is 800 ohm (0.32 V drop). With the buffer's new loop (note 2.3) the noise reads 27.2 nV/rtHz and the gain -0.34 to +1.77 dB over the corners (scratch runs on the final cells, confirmed by the sign-off run).

3.7 Capacitive degeneration and the second band
-----------------------------------------------

The gain falls by about 0.5 dB from 7 to 14 MHz at every corner, so a capacitor across Rs was tried to raise the top of the band. 7.3 pF across Rs took the spread over the corners and the band from 2.33 to 1.83 dB, but THD at 20 MHz at slow_hot fell from -58.4 to -47.4 dBc, because the degeneration is a third smaller there (scratch copies of the thd bench with the tone at 20 MHz). Smaller capacitors gave little (3.7 pF: 0.07 dB of spread for 8 dB of THD at 20 MHz). The stage has no such capacitor, and its gain is centred in the window by RL.

3.8 Gate coupling too slow to settle
------------------------------------

500 kohm of rhigh with the 8 pF coupling, which gave the least noise, made a 4 us time constant, longer than the thd bench's settling before its window. 125 kohm gives 1 us at typical.

3.9 vg_pair held down by the gates at start-up
----------------------------------------------

With 125 kohm and 8 pF per gate, the four gates charging from vg_pair drew about as much as the pair replica's 25 uA, and vg_pair came within 2 % of its running value only after 2.31 us at fast_hot and 2.66 us at slow_hot (startup bench, which now times vg_pair as well). MP8 now mirrors four times MP7's current, so the replica carries 100 uA, with MN10 at 70/0.15 um at the pair's density and finger width and RR at 3.5 kohm, and the start-up reads 0.87 us at worst (scratch copies of the startup bench).

3.10 Replica fingers raised the tail drains
-------------------------------------------

With MN10 at 70 um in two fingers the tails kept 45 mV at slow_hot. Drawn in 5 um fingers like the pair, its Vgs rose by about 50 mV and the pair kept 31 mV at fast_hot (thd bench copies). RR was set to 13.45 um, between the two, and the tails keep 70.7 mV at slow_hot and the pair 63.3 mV at fast_hot.

4. Benches and measurement
==========================

4.1 Noise spectra not written
-----------------------------

After ``noise`` the current plot holds the integrated noise, so ``wrdata`` of onoise_spectrum failed. Each noise analysis is followed by ``setplot previous``. A one-point ``lin`` sweep gives no spectrum plot at all, so the bare-rppd check uses two points.

4.2 Control variables lost between plots
----------------------------------------

``alterparam ic_pg = $&vdd_running`` failed once the transient's plot was current, because the vector belonged to the operating point's plot. The value is kept in a string variable with ``set`` right after ``op``.

4.3 Device margins lost by linearize
------------------------------------

``linearize`` with named vectors makes a plot of those vectors alone, so the device margins saved in the thd bench were gone. The bench linearizes every saved vector.

4.4 Phase check hid the exchanged Q buffer
------------------------------------------

The superposition script first exited non-zero when out_q did not lead out_i. Exchanging the Q buffer's outputs also reverses the output order, so the fault voided the ac run and signoff could not count it as caught by the image-rejection row. The scripts now print the phase and a warning, and the own rows output_order and function_order fail it.

4.5 Wrong kit in the netlister
------------------------------

The machine's environment sets PDK to another kit, so xschem read that kit's xschemrc and wrote netlists whose devices were all missing, and make kept the broken file. The Makefile forces PDK to ihp-sg13g2, deletes a failed target, and rejects a netlist that names a missing symbol.

4.6 Step into the Q port at power-up
------------------------------------

The thd bench's Q source, ``sin(0 0.2 10e6 1u 0 90)``, holds 0.2 V before its delay, because an ngspice sine source holds its value at the starting phase. This put a 0.2 V differential step on the Q port at power-up, and the analysis window (3.6 to 5.2 us) was still settling with the input coupling, so thd_q read -56.1 dBc and headroom 71.6 mV at slow_cold (``signoff sim``). Q now starts a quarter period before I at phase 0, so both tones start from zero. The coupling's decay after power-up at slow_cold is 1.40 us (a scratch transient of the thd deck without tones, gate against vg_buf). rhigh reads 138.8 kohm and cap_cmim 8.80 pF there, and the follower's gate adds the rest. The window now ends at 12.5 us, five times that decay plus 1 us for an output-stage coupling. thd reads -60.24 dBc with the run ending at 12.5 us and -60.23 dBc with it ending at 20 us, and headroom 94.8 mV (``signoff sim signoff/polyphase.toml thd --corner slow_cold``, first-cut output stage). On the final circuit, with the pairs' gates coupled and the core extracted, the same two windows read -69.87 and -69.89 dBc, and headroom 81.0 mV in both (the sign-off run, and the same bench in a scratch copy with the run ending at 20 us).

4.7 Filter's own rejection read as stimulus error
-------------------------------------------------

The residual stimulus fit found the Q-drive factor that nulls the image, with no reference response, so a filter's own finite rejection was read as an error of the stimulus. On an ideal two-stage network rejecting 34.6 dB at worst over the band, an exact stimulus fitted -0.41 % (pytest network, old fit). The fit now compares the measured responses with a reference response of the same filter, as section 5 of "Measurement of Frequency Response for Fully Differential Polyphase Filters without Using Quadrature Oscillator" does. Port 1 sets the common scale, and the fit reports port 2's drive against port 1's, with the residual that the reference leaves unexplained. The ac bench drives exact sources and has no such reference, so it prints no fit figure.

4.8 pip refused by the distribution's Python
--------------------------------------------

The set-up ran pip in whatever python3 was first on PATH. Debian marks its own Python as externally managed (PEP 668), so pip refuses there and the set-up failed on a fresh machine. The set-up now makes a virtual environment in build/venv, installing python3-venv with apt-get where ensurepip is missing. pytest and every bench's measurement script run from it. With only /usr/bin/python3 (3.13.5) on PATH and an empty HOME, ``.ci/run`` in a fresh clone passed whole, the klayout module for the layout steps included.

4.9 Device currents lost after reset
------------------------------------

The startup bench's third run follows a ``reset``, which clears the save list. The kick and loop currents were then no longer saved, so ``let`` read each device's last value and wrote it as a constant column. The save list is given again after the reset.

4.10 Power-down fault left a floating node
------------------------------------------

The first fault patch removed MS7 but kept the wire load on its node s1, which then had no DC path. The operating point failed and fell back to a transient one at vdd = 0 V, so the powerdown deck ran with pd held at 0 V, and powerdown.py stopped with an error instead of a figure. The patch now removes the wire load with the device, and the fault read 1.90 uA against 0.27 uA at tt (``signoff sim`` of the powerdown bench on a patched copy, before the output stage's redesign), and reads 2.16 against 0.53 uA in the final sign-off run.

4.11 Copied bias core left off
-----------------------------

The buffer bench takes pbias from a copy of the bias cell's constant-gm core, started by a current pulse in place of the start-up circuit. With the pulse pushed into ng the copy stayed off at slow_cold (0.03 uA through each current source, THD -33.95 dBc), because MN2 reaches pg only through the cascode MN2C, whose gate is fed from pg by MP3. The pulse now flows from pg into ng, as MS3 does, and the copy runs at every corner. Its followers carry 157.4 uA at slow_cold against 157.7 uA in ppf_top.

5. Drawn core
=============

The notes below come from ``signoff run signoff/ppf_rcpf.toml --only drc,lvs`` and ``signoff extract signoff/ppf_rcpf.toml`` on the drawn core while it was being drawn.

5.1 Top plates of touching rings too close
------------------------------------------

Where the dummy rings of two stages touched, the side strips' top plates stood 1.6 um apart and failed TM1.b. The rings now stand 0.2 um apart and are joined by a Metal5 bridge.

5.2 Three stage-3 top plates left open
--------------------------------------

LVS found three floating top plates in stage 3. Each edge of the TopVia2 box had been snapped to the grid on its own, which left 1.895 um of TopMetal2, too narrow for a 0.9 um cut with its 0.5 um border. The track centres are now snapped before the half width is applied.

5.3 Opposite-phase coupling 4 % apart
-------------------------------------

The tracks that face each other across a column boundary paired 90 with 270 twice and 0 with 180 once, so the opposite-phase capacitances read 93.8 and 97.8 fF. The track order now rotates back by one position in each column, so the facing tracks carry the same net.

5.4 Phase 0 heavier to ground
-----------------------------

Both outermost tracks of a column carried phase 0 and lay within Magic's 8 um coupling halo of the vss ring, so phase 0 had 4 to 8 % more capacitance to ground. The tracks are now packed at the column centre (4.5 um TopMetal2 pitch, 1.2 um Metal4), and stage 3's columns were moved 5.4 um apart.

5.5 Alternating couplings in stage 3
------------------------------------

The first unit pattern balanced neighbours only over both directions together. With stage 3's wide column gap only the vertical neighbours couple, and its couplings alternated between 37.9 and 43.7 fF. The pattern is now balanced in each direction on its own.

5.6 Metal3 notch at a band line
-------------------------------

The via pads of a TopMetal2 stack and a resistor stub sat side by side on one band line and left a notch that failed M3.b. Band lines get no Metal3 pads, because the line itself gives the enclosure.

5.7 Coupling from the resistor stubs
------------------------------------

The rising resistor stubs coupled sideways in the order of the resistor row, and left the 270 to 0 coupling about 0.4 fF low. A vss stub now stands between every two stubs.

5.8 Magic ended without a GDS
-----------------------------

On a Tcl error Magic exits with code 0 and writes no GDS, so make went on with the old file. The layout rule now removes the GDS first and checks that it exists afterwards.

6. Model and its bench
======================

6.1 Verilator unrolled the start-up
-----------------------------------

Verilator unrolled the start-up loops of the network model (stamping, Cholesky factor and Jacobi sweeps) into 17.6 MB of C++, and the build took 88 s. The model is built with ``--unroll-count 4``, which gives 350 kB of C++ and a 7 s build.

6.2 Icarus and the parameter reader
-----------------------------------

Icarus Verilog 13 crashed on string arrays inside a function, rejected a ``case`` on a string, read a carriage return as a letter, and crashed on a ``return`` inside a for loop. The two simulators' ``$sscanf`` also disagreed on a missing field (-1 in Verilator, 2 in Icarus), and both took trailing text. The reader now holds each field in its own string, compares names in an if/else chain, tests whitespace by character code, records a missing entry and reports it after the loop, and splits and checks every field itself before converting it.

6.3 Dense update too slow in Icarus
-----------------------------------

The step v[n+1] = (C/h + G/2)^-1 ((C/h - G/2) v[n] + b) as a dense 17 x 17 update took 0.6 ms a step in Icarus. Both matrices are symmetric, so the left one is factored once as K K^T and K^-1 (C/h - G/2) K^-T is diagonalised. Each step is then one multiply-add per mode and input, 75 us a step in Icarus, and it is the same trapezoidal step in another basis.

6.4 Frequency warping of the trapezoidal rule
---------------------------------------------

At a 0.5 ns step the trapezoidal rule moves the tone by 8.2e-5 against the network's poles. Near the middle notch at typical this reads 0.03 to 0.04 dB below the exact AC of the same parameters (model bench, model_ac_difference_db). The model check of design review R5, whose middle C of -1 % puts the null within 0.2 % of 10 MHz, would read 0.46 dB off, so it runs at 0.1 ns. The model bench keeps 0.5 ns, because a shorter step would lengthen the timed ngspice transient as well.

6.5 High-pass start in the model
--------------------------------

With 24 settling periods the buffers' high-pass start still moved the model's image rejection by 0.005 dB at typical. The bench settles for 50 periods and correlates 10, which agree with 100 and 20 within 0.0003 dB.

6.6 Substrate tie of the extraction
-----------------------------------

The extraction ties the core's substrate net to ground through 1 mohm, so node 16 of the model does not float. The tie is written as a capacitance to ground of the same admittance at 10 MHz (15.9 uF). On the schematic core, which has no substrate net, the same value keeps node 16 regular.

6.7 Output stage's input capacitance
------------------------------------

The rcpf bench loaded each core output with 73 fF. Driven differentially at 10 MHz, as the model bench drives it, the output stage presents 89 fF at typical and 86 to 93 fF over the corners. The rcpf bench and the nodal Monte Carlo now use 89 fF.

6.8 Notches of an asymmetric core
---------------------------------

In a core with 0.4 % spread between the phases the image notches of the two output ports differ by up to 2 %. The R fit therefore matches all six notches (three a port), never one a stage.

6.9 Time of the ngspice transient
---------------------------------

``rusage totaltime`` prints nothing in ngspice 45, so the transient's time was missing. The timed deck reads ``rusage time``.

7. Nodal Monte Carlo
====================

7.1 rppd end capacitance left out
---------------------------------

Without the capacitance of rppd's heads to its body (about 5 fF at each end) the nodal transfers of the RCPF were 0.9 % off the rcpf bench on the schematic core. With it they agree within 5e-5.

7.2 rppd draws offset by one sigma
----------------------------------

The kit's rppd mismatch library draws the number of standard deviations of each term as gauss(1, 1, 1), whose mean is 1, so every rppd sample sits about 0.1 % above nominal (200 seeded units, ``make unit-mismatch``). The offset is the same on all four phases and adds no image, but it moves the notches. The nodal draw keeps it, so that it can be set against ngspice's samples.

7.3 Two-point AC sweep wrote one row
------------------------------------

``ac lin 2 1e6 1.01e6`` wrote a single data row in ngspice 45, so the reader of the unit deck takes one row.

8. Power-down hold
==================

8.1 RCPF at its leakage level
-----------------------------

The first hold put only the followers' gates on the divider, left vg_pair clamped at vdd and let the RCPF float. With every source off the RCPF settled where the current sources' off current met the leakage of the followers' wells, 0.26 V at tt and 0.52 V at slow_cold. After pd fell it rose to its running level through the output stages' 8 pF gate couplings, whose gates started at vdd, so the pair gates were lifted far above vdd - V_cs and the tails had no room. In the 8 periods that end 2 us after the edge the gain read -2.41 dB at tt and -7.75 dB at slow_cold, against 1.05 and 1.53 dB from AC (scratch copy of the powerdown deck with a tone on each port). MYp and MYn now tie each buffer's outputs to the held vg_buf, and MW2 ties vg_pair to it, so the RCPF, the pair gates and the followers' gates share one level and each gate coupling holds about zero charge. With that alone the window read 0.77 dB at tt and -2.31 dB at slow_cold.

8.2 Current source's gate slewed by ME
--------------------------------------

With the followers working, slow_cold still missed by 3.8 dB because MC stayed off. pg and gc were released from vdd and pulled down by ME's 2.4 uA (slow_cold) through RX into CX and MC's gate, about 7 pF by estimate, which took over a microsecond, and nbias first had to rise through MR's few microamps into the sinks' gates. ME and MG are now four times as wide (their ratio kept, so MC's current is the same) and MR and MB twice, and the window reads 1.34 dB against 1.52 dB at slow_cold (same scratch deck). The supply current rose by 60 uA at tt.

8.3 gc held off by the follower's drain
---------------------------------------

pg is within 10 mV of running 0.6 us after pd falls at slow_cold, but gc stays 14 to 16.5 mV above its running level 1.2 us after the edge at every corner but fast_hot, and is within 10 mV only 1.5 to 2.7 us after it (2.71 us at slow_cold, scratch deck). The cause is the follower's drain d, which MZ holds at vss in power-down and which must rise to the shunt's Vgs, 0.34 to 0.38 V. Until the shunt conducts, only MH's running share of the current (21 uA at slow_cold, 58 uA at tt) charges d, and CX carries d's slope to gc through RX, where MC's gm multiplies it, so gc sits about that share over MC's gm (about 15 mV) above pg while d rises at about 0.1 V/us. A wider ME or MG does not shorten this, and holding d near its running level would turn MH on in power-down. The signal does not wait for it: the followers work as plain source followers while d rises, and the gain in the 8 periods that end 2 us after the edge is within 0.16 dB of the running gain at every corner (powerdown bench).

8.4 vg_pair pulled down at the edge
-----------------------------------

With MD12 on pdb the replica's path closed at the edge while MP8 was still off, and MN10 discharged vg_pair from its held 0.46 V to 0.32 V at slow_cold. The tails, which start with the core, then pulled the pair's sources to 4 mV through pair gates that followed vg_pair. MD12 now takes its gate from pr, which MQ1, a copy of MP8 on p7, raises only once MP7 and MP8 conduct, and vg_pair falls to 0.39 V at worst. The tails' drains still fall to 12 mV at slow_cold for a few hundred nanoseconds, until the buffers have lifted the RCPF and the pair gates with it (tail_vds_min_v, powerdown bench). vg_pair overshoots to 1.06 V for about 0.1 us as MP8 turns on before MD12 is fully closed, which by estimate moves the gates by a few tens of millivolts through RG.

8.5 Leakage at 125 C against the start check
--------------------------------------------

At fast_hot the powered-down state had the core's resistor node at 10.9 mV and pg 17.9 mV under vdd, so the powerdown bench refused to start from it. MN2's leakage, about 2 uA at 125 C, flowed through RB and through the 1/0.5 um clamp on pg. MD14 (4/0.13 um, gate on pd) now shorts RB in power-down, and MD4 is 8/0.5 um, so rb reads 0.52 mV and pg 2.9 mV under vdd at fast_hot (powerdown bench). In operation MD14 carries 11 nA at fast_hot beside the core's 21 uA.

8.6 Hold pulled down by leakage at 125 C
----------------------------------------

The divider's Thevenin resistance is 1.2 Mohm at tt, and in power-down it carries the leakage of the followers' wells and the off devices on vg_buf. At tt the hold sits 63 mV under the running vg_buf and at slow_cold 91 mV over it, but at 125 C it is 115 mV (slow_hot) and 359 mV (fast_hot) under, against the 0.10 V it was planned for (scratch deck, operating point with pd high). A stiffer divider would break the power-down current row at tt. The hot corners' coupling time constants are short enough that the gain 2 us after the edge is still within 0.012 dB (slow_hot) and 0.038 dB (fast_hot) of running (powerdown bench).

9. Second band in the drawn core
================================

The notes below come from ``signoff run signoff/ppf_rcpf.toml --only drc,lvs``, from the rcpf bench (band 1) and a copy of it with band at vdd (band 2, judged over 14 to 28 MHz) run by ``signoff sim`` on the extracted core, and from the ac bench of ``signoff/polyphase.toml`` with the extracted core, while the banks were being drawn.

9.1 Bank nodes beside their own outputs
---------------------------------------

The first draw ran each bank line beside its own output in the top band and each bank track beside its own output track in every column. In band 2 the bank is in series with that coupling, so the coupling adds to the fixed C: 159, 92 and 63 fF a phase in stages 1 to 3, 3 to 6 % of the fixed half. The band-2 notches fell by as much, and band 2 read 41.34 dB at slow_hot against 45.01 dB on the schematic core. The top band now carries the bank nodes alone between vss shields, outputs and bank nodes have tracks of their own on either side of the column centre, and the switches take their outputs from the tracks (stages 2 and 3) or from stage 2's top-plate tracks (stage 1). The same-phase coupling now reads 29, 13 and 5 fF, about 0.55 % of the fixed half in every stage.

9.2 Fixed units of 0 and 180 at the corners
-------------------------------------------

With the fixed halves in the top and bottom rows, the fixed units of 0 and 180 take the corners and face the side strips, where those of 90 and 270 face each other. On the extracted core a0 to a180 read 36.5 fF and a90 to a270 43.9 fF, band 2 read 44.35 dB at tt, and the two output ports differed by up to 1.1 dB. Making only the a-to-a couplings of the extracted netlist four-fold symmetric gave 44.89 and 44.98 dB at slow_hot, so the side-by-side coupling was the cause, and no 4 x 4 pattern with both halves centred avoids it. Stages 1 and 2 now have a vss Metal5 shield in the middle of every column gap, 0.6 um from the plates as the side strips are, and band 2 reads 44.90 dB at tt with the ports within 0.01 dB. The wider gaps cost 1,164 um2.

9.3 Bank wiring against the band-1 gain
---------------------------------------

With eight bank and output tracks and a shield track in every column, shielded top lines 0.35 um wide and shields beside every riser, the whole filter read -1.16 dB at fast_hot with the extracted core against the own row gain_centred_low (at least -0.5 dB). Removing the bank nodes' capacitances from the extracted netlist gave -0.36 dB, and their largest part was to vss. Each column now has one Metal4 track a row, the top lines are 0.2 um wide and run only as far as the tracks and risers reach, and the risers have no shields. The same bench reads -0.45 dB at fast_hot.

9.4 Gate bar along a single-finger hold
---------------------------------------

The holds were first generated with conn_gates 1, which on a single finger draws a Metal1 gate bar over the whole device, 0.12 um from the narrow source and drain pads (M1.b). They are generated with conn_gates 0 and polycov 50, which shortens the gate contacts to the middle of the gate. Their drain pads, left by the Metal2 that joins them, were then under the Metal1 area (M1.d) and are grown.

9.5 Magic's box of a MOS
------------------------

Magic's bounding box of a generated MOS lies 0.46 um outside its prBoundary on every side, the NMOS as well, while the NMOS's GDS extends only 0.18 um. The band inverter's NMOS was first moved by its GDS extent, landed 0.28 um off its wiring, and Magic's netlist writer then ran for 15 minutes without finishing. Every device is now placed by Magic's box.

9.6 Shields 0.3 um from the plates
----------------------------------

The column shields first stood 0.3 um from the unit plates, which failed M5.f, the 0.6 um spacing next to Metal5 wider than 5 um. They stand 0.6 um away, so the column gap of stages 1 and 2 is 1.5 um.

9.7 Band-1 gain window with the drawn banks
-------------------------------------------

With the banks drawn and Rs at 870 ohm the whole filter read -0.45 dB at fast_hot, 0.05 dB inside the own row gain_centred_low (note 9.3). Rs at 830 ohm took fast_hot to -0.16 dB but fast_cold to 2.04 dB, over gain_centred_high (at most 2.0 dB), because the spread over the corners and the band is 2.2 dB of the window's 2.5. Rs is 856 ohm (l 6.35 um), which reads -0.33 dB at fast_hot and 1.86 dB at fast_cold (ac bench, ``signoff sim --samples 0`` on the extracted core at each corner), and gm Rs/2 is 3.14 at fast_hot, its least.
