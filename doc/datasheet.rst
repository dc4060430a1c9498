=========================
wakiq-polyphase datasheet
=========================

.. include:: datasheet_tables.rst
   :start-after: .. part run
   :end-before: .. end run

1. Description
==============

wakiq-polyphase is a quadrature image-reject filter IP for a low-IF receiver on IHP SG13G2. The I and Q mixer outputs enter two differential input ports. Each port is AC coupled on chip and buffered by a class-AB super source follower (ppf_buffer). On each side a PMOS follower drives the core while a sink holds the follower's current, and the follower's drain drives a shunt NMOS and, through a capacitor, the gate of the current source, so the shunt and the current source share the load current. The buffer's output resistance is 19.5 ohm at 10 MHz at typical (model bench, section 9). The buffers drive a passive three-stage RC polyphase filter (ppf_rcpf) in rppd and cap_cmim, whose pole frequencies are 5.97, 9.84 and 16.23 MHz at typical. Half of every capacitor of the core is a bank that joins its stage output through a PMOS switch, so the input band selects the band: at 0 V every bank is in and the filter serves 7 to 14 MHz (band 1), and at vdd every bank is out, the poles double to 11.9, 19.7 and 32.5 MHz and the filter serves 14 to 28 MHz (band 2, section 6). Each of its two differential outputs is amplified by a degenerated NMOS pair with rppd loads (ppf_outstage), 400 uA in each tail, whose gates are coupled through 8 pF and biased from vg_pair through 125 kohm of rhigh. A constant-gm bias (ppf_bias) with a start-up for its core and one for its Vbe/R loop feeds the buffers, the output-stage tails and the gate bias of the followers and of the output pairs. The input pd, which enters the bias and both buffers, powers the whole IP down. The IP runs from one 1.2 V rail. Nothing is clocked, and the IP contains no logic.

.. code-block:: text

             vdd ──────────────┬───────────────────┬───────────────────┐
              pd ──── ppf_bias (constant-gm core, start-ups, replicas)   │
                         pbias │vg_buf ntail,vg_pair │                   │
    in_i_p/n ─┤├─ ppf_buffer ──┼─ ph0,ph180 ┐        │                   │
    in_q_p/n ─┤├─ ppf_buffer ──┼─ ph90,ph270┴─ ppf_rcpf ─ o0,o180 ─ ppf_outstage ─ out_i_p/n
                               │   band ──── (3 stages)  o90,o270 ─ ppf_outstage ─ out_q_p/n
             vss ──────────────┴───────────────────────────────────────────────────┘

The wanted sequence is the one in which in_q leads in_i by 90 degrees, and in the passband out_q then leads out_i by 90 degrees. The image is the opposite sequence. Image rejection is measured by superposition, as in "Measurement of Frequency Response for Fully Differential Polyphase Filters without Using Quadrature Oscillator", equation (4). One port is driven at a time through its source resistance while the other sits at its common mode, and the complex responses are combined as abs(T11 + j T12) for the passband and abs(T11 - j T12) for the image, and the same for port 2. No quadrature source enters the measurement.

Every figure in this datasheet comes from |run-detail| unless another run is named. In that run the RCPF core is its drawn layout, extracted with capacitance only, and the bias, buffers and output stages are their schematic netlists with the kit's wire loads. signoff labels such a mixed run "schematic" in its values. The tables below mark these figures "extracted core".

2. Ports
========

The ports of ppf_top, in the order of its subcircuit line, are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 14 16 70

   * - Port
     - Direction
     - Function
   * - vdd
     - supply
     - Positive supply, 1.08 to 1.32 V
   * - vss
     - supply
     - Ground, also the substrate and the rppd bodies
   * - in_i_p, in_i_n
     - input, port 1
     - I input, AC coupled on chip (phases ph0 and ph180)
   * - in_q_p, in_q_n
     - input, port 2
     - Q input, AC coupled on chip (phases ph90 and ph270)
   * - out_i_p, out_i_n
     - output, port 1
     - I output, from the outputs o0 and o180 of the RCPF through ppf_outstage
   * - out_q_p, out_q_n
     - output, port 2
     - Q output, from the outputs o90 and o270 of the RCPF through ppf_outstage
   * - pd
     - input
     - Power-down, a CMOS level on vdd that drives only gates. 0 V runs the IP and vdd powers it down (section 5).
   * - band
     - input
     - Band select, a CMOS level on vdd that drives only gates. 0 V selects band 1 (7 to 14 MHz), vdd band 2 (14 to 28 MHz, section 6).

3. Operating conditions
=======================

The testbenches apply the conditions in the following table. The signal source and the load are those of every bench through its shared fixture.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Condition
     - Value
   * - Supply
     - 1.2 V typical, 1.08 to 1.32 V. Benches that start from power-up ramp vdd from 0 V in 100 ns.
   * - Temperature
     - -40 to 125 C
   * - Source
     - 200 ohm per side on each input, noiseless, around a common mode of vdd / 2. The inputs are AC coupled, so the architecture allows any common mode from 0 to vdd, but only vdd / 2 was simulated.
   * - Full-scale input
     - 400 mVppd per port at 10 MHz
   * - Load
     - 0.5 pF per output to vss, the next stage's input
   * - Wanted sequence
     - in_q leading in_i by 90 degrees
   * - Power-down
     - pd at 0 V in every bench except the powerdown bench (section 5)

The sign-off corners are given in the following table. Slow corners take the largest RC product and fast corners the smallest.

.. list-table::
   :header-rows: 1

   * - Corner
     - MOS
     - rppd and cap_cmim
     - vdd (V)
     - Temperature (C)
   * - tt
     - tt
     - typical
     - 1.2
     - 27
   * - slow_cold
     - ss
     - worst case
     - 1.08
     - -40
   * - slow_hot
     - ss
     - worst case
     - 1.08
     - 125
   * - fast_cold
     - ff
     - best case
     - 1.32
     - -40
   * - fast_hot
     - ff
     - best case
     - 1.08
     - 125

4. Electrical characteristics
=============================

4.1 Rows of the specification
-----------------------------

The rows of the specification are given in the following table, with the minimum, the typical value at tt and the maximum over the corners at which each row runs. The mismatch row gives the worst and the mean of its 30 samples at tt instead. Stretch rows gate nothing. A row with no value in the run is listed as not measured. The figures come from |run|, extracted core.

.. include:: datasheet_tables.rst
   :start-after: .. part specification
   :end-before: .. end specification

4.2 Design rules of the IP
--------------------------

The IP's own rows, which hold its design rules beside the specification's rows, are given in the following table from the same run. The noise row at 30 nV/rtHz and the two gain rows at -0.5 and +2.0 dB were set before the second band was built, to keep margin for its switches and halved capacitors, and they hold with the switches in the circuit. The band-2 rows are given in section 6.2. The power-down rows are described in section 5.

.. include:: datasheet_tables.rst
   :start-after: .. part own
   :end-before: .. end own

4.3 Supply and bias
-------------------

The startup bench prints the supply current and the bias currents from its operating point at full supply, and the supply power over the last 2 us of a start from 0 V. The buffer's current source MC carries the follower's current and the shunt's, 193 and 55 uA at typical ("Operating points", section 1). The figures are given in the following table from |run|, extracted core.

.. include:: datasheet_tables.rst
   :start-after: .. part operating
   :end-before: .. end operating

4.4 Leaves judged alone
-----------------------

The buffer, the output stage and the bias are not drawn, so each is also judged alone on its schematic netlist by its own sign-off configuration, at the five corners of the filter. The buffer bench drives one buffer at 400 mVppd and 10 MHz into the core's input impedance and judges the worse single-ended output, and the loop bench opens the follower's local loop inside the cell's netlist to read its phase margin. The output-stage bench drives one stage at the core's full-scale output (376 mVppd at typical) through the core's output impedance into 0.5 pF per side. The bias bench starts the bias cell alone from 0 V, loaded by the schematic netlists of its users. Each run ends OPEN only because its cell has no layout, and each row stands in the pending list as met on the schematic. The rows are given in the following table from |leaf-runs|.

.. include:: datasheet_tables.rst
   :start-after: .. part leaves
   :end-before: .. end leaves

The difference of the buffer's outputs reads -73.6 to -80.7 dBc in the same runs, and the follower's loop crosses unity gain between 105 and 173 MHz.

5. Power-down
=============

5.1 Clamps and holds
--------------------

The IP powers down while pd is at vdd and runs while pd is at 0 V. pd drives only gates. It enters ppf_bias and both ppf_buffer instances, and each of these cells makes its own complement pdb with an inverter of 1/0.5 and 2/0.5 um. In power-down two kinds of switch act. A clamp holds a bias node at the level where the devices it drives carry no current, so it carries no current itself once the node is held. A hold keeps a node of the signal path near its running level, so that the wake-up does not wait for the input and output coupling to recharge through their bias resistors ("wakiq-polyphase architecture", section 12.3). Every switch takes its gate from pd or pdb, never from a bias node, so it is off in use.

The clamps and holds of ppf_bias are listed in the following table. Sizes are W/L in um.

.. list-table::
   :header-rows: 1
   :widths: 18 26 56

   * - Node
     - Held at, by
     - Effect
   * - ng, rb
     - vss, MD3 (1/0.5) and MD14 (4/0.13)
     - With pg at vdd, the constant-gm core carries no current. MD14 holds rb against the leakage of MN2 at 125 C.
   * - pg
     - vdd, MD4 (8/0.5)
     - The core's PMOS mirrors are off, and pg stays at vdd against the core's leakage at the hot corners.
   * - start, MS1's branch
     - vss by MS8, branch opened by MS7
     - The core's start-up is disabled. The clamps on ng and pg would turn the start sense MS1 fully on, so the series PMOS MS7 opens its branch and MS8 holds start at vss.
   * - pf, gn, sv
     - vdd, vss, vss, MD5 to MD7 (1/0.5)
     - The Vbe/R loop's feeds, mirrors and kick MS6 are off, so its start-up is disabled too.
   * - pbias
     - vdd, MD9 (1/0.5)
     - The buffers' sink reference MR is off.
   * - ntail
     - vss, MD8 (1/0.5)
     - The output tails and every ntail copy are off.
   * - p7
     - vdd, MD13 (1/0.5)
     - MP8 does not leak into vg_pair.
   * - pr
     - vss, MQ2 (1/0.5)
     - MD12, which closes the path of the pair replica MN10 and RR, takes its gate from pr and is open. After pd falls MQ1, a 1/24 copy of MP8 on p7, raises pr only once MP7 and MP8 conduct, so vg_pair does not dip under its held level while MP8 is still off.
   * - vg_buf
     - the divider RD1 and RD2, MF's path opened by MW1 (10/0.13)
     - vg_buf is not clamped. The static rhigh divider at 0.423 of vdd sits on vg_buf in use too, and in power-down it alone holds vg_buf, and with it the followers' gates, near their running level. Its source resistance is 1.2 Mohm, high beside the replica follower MF that sets vg_buf in use.
   * - vg_pair
     - vg_buf, MW2 (2/0.13)
     - vg_pair and, through RG, the output pairs' gates sit at the hold.

Each ppf_buffer holds its own nodes with the switches in the following table.

.. list-table::
   :header-rows: 1
   :widths: 18 26 56

   * - Node
     - Held at, by
     - Effect
   * - out_p, out_n
     - vg_buf, MYp and MYn (2/0.13)
     - The buffer's outputs, the RCPF's inputs, sit at the hold. The followers' gates and sources are then at the same level, so the followers see no Vsg, and the RCPF and the pair gates sit at one level, so each output-stage coupling cap holds about zero charge. The RCPF runs close to vg_pair, so that charge is near its running value.
   * - d_p, d_n
     - vss, MZp and MZn (0.5/2)
     - The shunts MH stay off. MZ's gate is on pd, so in use it carries leakage only.
   * - pg_p, pg_n
     - vdd, MKp and MKn (1/0.5)
     - The class-AB current sources MC are off through RX. The followers' gates are held low, so without this clamp MC would feed the followers in power-down.
   * - nbias
     - vss, MKb (1/0.5)
     - The sinks MS and the feeds ME are off.

After pd falls, pg_p, pg_n and nbias return from the rails. The diodes MG and their feeds ME, and the sink reference MR and MB, are therefore sized for that slew as well as for their currents, with MC's current unchanged.

The divider's level is the hold's level only while leakage is small beside the divider's current of a fraction of a microampere. At the hot corners leakage pulls the held node below 0.423 of vdd, so there the followers and the pair gates start further from their running level. The wake-up figures of sections 5.2 and 5.3 are taken with it.

5.2 Power-down bench
--------------------

The powerdown bench first solves the operating point with pd low, which gives the running values of the core current, both outputs' common mode and the supply current, and then runs an AC analysis at 10 MHz on each port in turn for the running gain. Two transient runs then start from the operating point with pd high. ngspice solves that point with each source's DC value, so the deck sets the DC value of pd to the supply beside its PWL. A start is accepted only when pd is at vdd, the core's resistor node rb is under 1 mV, ng under 10 mV, pg within 10 mV of vdd and the supply current under 1 % of that corner's running current. Otherwise the bench gives no figure, because the point would not be the powered-down state. The readings of the start, the worse of the two runs at each corner, are given in the following table from |run|, extracted core.

.. include:: datasheet_tables.rst
   :start-after: .. part pd start
   :end-before: .. end pd start

In the first run pd stays at vdd for 2.1 us, and the supply current in power-down is the mean over the 2 us before pd falls. pd then falls with a 1 ns edge, and a 10 MHz tone of 40 mVppd differential EMF on port 1 starts 0.1 us before the edge. The second run drives port 2 in the same way, with pd falling 0.1 us after its start. The wake-up is timed from pd falling through vdd / 2 until the core current and the common mode of both outputs stay within 2 % of their running values. A third run ramps vdd from 0 V in 100 ns with pd following it and holds pd high for 12 us. Its mean supply current over the last 2 us is printed beside the settled figure, and its pair gates count toward the pair gates' peak. The figures at every corner are given in the following table from |run|, extracted core.

.. include:: datasheet_tables.rst
   :start-after: .. part powerdown
   :end-before: .. end powerdown

The own row pd_current holds the settled supply current in power-down to 1 uA at typical only, because leakage sets it. At the hot corners the leakage is much larger, and it is printed only. The wake-up row holds the wake-up to 2 us at every corner. The core current settles first, and the outputs' common mode sets the wake-up time. The planted fault pd_sense_unswitched leaves MS7 out and is entered against the pd_current row.

The output pairs' gates stay well below vdd across both edges, and the pair_gate row holds them to at most 0.1 V above vdd. The tails' lowest Vds falls in the first half microsecond after the edge, while the tails already conduct and the pair gates still sit near the hold.

The wake-up of the core current and of the outputs' common mode at every corner is shown below.

.. figure:: datasheet_wake.png

   Core current and common mode of out_i against their running values after pd falls, at the five corners (|run|, extracted core).

5.3 Wake-up of the filter
-------------------------

The wake-up row times the bias and the outputs' common mode, and neither sees the signal path. The filter's function after the edge is therefore judged on the tone. The transfers of each port's run are fitted over the 8 periods that end 2 us after pd falls and combined by superposition, as the ac bench combines them, into the image rejection and the wanted gain of each output. The own rows wake_irr and wake_gain hold the worse output's image rejection to at least 32 dB and its gain to within 0.5 dB of the running gain from the AC analysis, at every corner. The same figures for the 8 periods that end 1 us after the edge are printed and gate no row. Both windows are in the table of section 5.2. Where the wanted tone of the 1 us window lies more than 20 dB under the running gain, the bench gives no image rejection for it, and the table reads no tone.

The 1 us window shows that the filter is not yet working 1 us after the edge at most corners. There the wanted gain lies more than 0.5 dB under the running gain, the most at slow_cold, and the image rejection lies below that of the 2 us window. The tone on port 1 at slow_cold is shown below with both windows and the running amplitude. out_i carries almost none of the tone for the first half of the 1 us window, until the output stages take their current and the outputs' common mode falls toward its running value, so that window holds only part of the tone. By the 2 us window the amplitude has nearly reached its running value.

.. figure:: datasheet_wake_signal.png

   out_i with a 10 MHz tone on port 1 across the pd edge at slow_cold, the two windows with the amplitude fitted in each, and the running amplitude from the bench's AC analysis (|run|, extracted core).

5.4 Other benches
-----------------

No other bench leaves pd high. Every bench of the whole filter ties pd to 0 V through the shared fixture. The bias and output-stage benches and the model's block runs tie it to 0 V in their own instances of ppf_bias and, where they hold buffers, of ppf_buffer. The buffer benches take their bias from the bias cell's netlist through benches/buffer_fixture.inc, where pd is tied to 0 V on the buffer and on the bias, and the rcpf bench has no bias cell. Every other figure in this datasheet is therefore taken with the IP running.

6. Band selection
=================

6.1 Banks and switches
----------------------

Each phase's capacitor in every stage of the RCPF is split into a fixed half and a bank half of exactly the same size, two units of the drawn array each. The fixed half joins the stage's input phase to its output. The bank joins the same input phase to its own plate, and a PMOS switch joins that plate to the stage output, so the switch carries only the bank's current and sits at the bottom plate. The switches are PMOS because the core's common mode, about 0.77 V at slow_hot, leaves an NMOS no overdrive. With band at 0 V every switch is on, the banks add to the fixed halves and the filter is band 1, the specification's band. With band at vdd every switch is off, the poles double to 11.9, 19.7 and 32.5 MHz at typical and the filter is band 2. An inverter in the core makes bandb, which turns on a long PMOS hold from each off bank's plate to vdd, so that the plate never floats and stays up in power-down. The hold is at least 100 times the bank's reactance at 14 MHz at every corner, so the off bank is a shunt from the stage's input phase through the plate's own capacitance. It loads the four phases alike, so it moves the poles and not the zeros, and the band-2 zeros are set by R and the fixed half alone. The devices of each stage are given in the following table.

.. list-table::
   :header-rows: 1

   * - Stage
     - Fixed half and bank (pF)
     - Switch W/L (um)
     - Switch Ron, slow_cold (ohm)
     - omega Ron C_bank at 14 MHz
     - Hold W/L (um)
     - Least hold against the bank at 14 MHz
   * - 1
     - 5.33 and 5.33
     - 88/0.13, 8 fingers
     - 61.9
     - 0.029
     - 0.15/6
     - 130 times (278 kohm, fast_cold)
   * - 2
     - 2.31 and 2.31
     - 40/0.13, 4 fingers
     - 136
     - 0.028
     - 0.15/12
     - 120 times (589 kohm, fast_cold)
   * - 3
     - 0.98 and 0.98
     - 16/0.13, 2 fingers
     - 339
     - 0.029
     - 0.15/28
     - 158 times (1.83 Mohm, slow_cold)

Ron is the model bench's device run at the core's common mode, slow_cold being its highest corner. The holds' least resistance comes from an operating point of each hold alone at the five corners with 1 mV across it (scratch deck on the kit's models, not kept). The switches are sized for omega Ron C_bank of about 0.03 rather than for a small phase, because an on switch's capacitance, about 1.75 fF per um of width, loads every core node in band 1 and costs gain and noise there ("wakiq-polyphase architecture", section 12.2). With the banks drawn, band 1 first read -0.45 dB at fast_hot, where the core without banks had read -0.34 dB, and the output stage's Rs of 856 ohm now centres the band-1 gain in the own rows' window of -0.5 to +2.0 dB ("Design notes", notes 9.3 and 9.7).

The band is a static control. Its change was not simulated. By the holds' resistance and the banks, an off bank's plate settles to vdd with a time constant of at least 1.4 us (stage 2 at fast_cold, 589 kohm into 2.31 pF), and a bank switched in settles through its switch in nanoseconds.

6.2 Band 2
----------

Band 2 is judged by the IP's own rows at every corner: image rejection of at least 32 dB over 14 to 28 MHz, passband gain within 0 plus or minus 3 dB over 14 to 28 MHz, THD of at most -45 dBc at 400 mVppd and 20 MHz, image rejection of a 20 MHz tone from power-up of at least 32 dB, and at typical noise of at most 40 nV/rtHz at 20 MHz and 30 mismatch samples of at least 28 dB at 20 MHz. Their benches (ac2, thd2, noise2 and function2) are those of band 1 with band at vdd and the tone at 20 MHz. The model bench compares the model with transistors at 20 MHz in band 2 as well (section 9). The rows are given in the following table from |run|, extracted core. The band-1 rows of section 4 are read with the switches in the circuit.

.. include:: datasheet_tables.rst
   :start-after: .. part band2
   :end-before: .. end band2

Image rejection and passband gain against frequency in band 2 are shown below, from the same run. The floor over 14 to 28 MHz is the same 44.9 dB as band 1's over 7 to 14 MHz. Band 2 reads about 1.0 dB less gain than band 1 at each corner (-1.31 to 1.17 dB against -0.33 to 1.86 dB), because the core's fixed capacitances (its wiring, the off banks' plates and the output stage's input) weigh twice against half the capacitance.

.. figure:: datasheet_irr_band2.png

   Image rejection in band 2, worse port, at the five corners and 30 mismatch samples at tt (|run|, extracted core).

.. figure:: datasheet_gain_band2.png

   Passband gain in band 2, abs(T11 + j T12) at port 1 and abs(T21 + j T22) at port 2 (|run|, extracted core).

7. Typical curves
=================

7.1 Image rejection
-------------------

Image rejection against frequency at every corner is shown below, with the 30 mismatch samples at tt in grey. Each curve is the worse of the two output ports, formed by the superposition code from the ac bench's data. The three notches move together with the RC product over the corners, and the band from 7 to 14 MHz stays within the equiripple region at every corner.

.. figure:: datasheet_irr.png

   Image rejection, worse port, at the five corners and 30 mismatch samples at tt (|run|, extracted core).

7.2 Passband gain
-----------------

The passband gain of both ports at every corner is shown below. Over 7 to 14 MHz it lies between -0.33 dB (fast_hot) and +1.86 dB (fast_cold), within the own rows' -0.5 and +2.0 dB, with the bank switches in. The gain falls by 0.46 to 0.60 dB across the band at every corner. Band 2's curves are in section 6.2.

.. figure:: datasheet_gain.png

   Passband gain, abs(T11 + j T12) at port 1 and abs(T21 + j T22) at port 2 (|run|, extracted core).

7.3 Noise
---------

The output noise density of each port from .noise is referred to that port's own source, as ngspice's .noise refers it (onoise of port k over abs(Tkk)). It reads 27.3 nV/rtHz at 10 MHz at typical. The noise bench also prints the coherent referral to the passband gain, which reads half as much (13.7 nV/rtHz) because abs(T12) nearly equals abs(T11).

.. figure:: datasheet_noise.png

   Input-referred noise density at tt, onoise over abs(Tkk) (|run|, extracted core).

The noise bench also writes each device's noise, and the share of each block, referred to port 1 in the same way, is given in the following table. The devices within each block are listed in "Operating points", section 4.

.. include:: datasheet_tables.rst
   :start-after: .. part noise
   :end-before: .. end noise

7.4 Distortion
--------------

The harmonics of both outputs at tt, with both ports driven in quadrature at 400 mVppd and 10 MHz, are shown below. They are fitted over the last 16 periods of the thd bench's transient, as the THD measurement does. The third harmonic dominates, and the even harmonics stay below -105 dBc because the chain is fully differential. The output stage sets the THD. The whole filter reads -54.2 dBc here, and the output stage alone reads -54.3 dBc at the same corner (section 4.4). Band 2 reads -56.5 dBc at 20 MHz at tt (section 6.2).

.. figure:: datasheet_thd.png

   Harmonics 2 to 9 against the fundamental at tt (|run|, extracted core).

7.5 Start-up
------------

The bias core's current after a 100 ns supply ramp from 0 V is shown below at every corner, read as the voltage across the core resistor against its value in the bench's operating point. The start-up time of each run is taken when every watched bias node (the core, the Vbe/R loop, pbias, ntail, vg_buf and vg_pair) enters and stays within 2 % of its running value, pbias and vg_buf being taken as their drop from vdd. The Vbe/R loop's kick device carries at most 0.088 % of the loop current at the operating point and at the end of every start (fast_hot), against the own row's 1 %.

.. figure:: datasheet_startup.png

   Core current against time from 90 % of vdd, first start of the startup bench (|run|, extracted core).

8. Mismatch
===========

8.1 Element mismatch
--------------------

The kit's mismatch libraries give rppd a sheet term of 1.5 % um / sqrt(W L) and width and length terms of 0.01 um^1.5 each, and cap_cmim a term of 1 % um / sqrt(W L) on the whole capacitor. The resulting sigmas of the schematic elements of each stage, and the 3-sigma mismatch of the RC product of two elements, are given in the following table. They come from the kit's equations at tt.

.. include:: datasheet_tables.rst
   :start-after: .. part stages
   :end-before: .. end stages

The equations were checked against ngspice 45 with 200 seeded units of every stage's rppd and cap_cmim in one deck (``make unit-mismatch``, seed 1), with the results in the following table. Note that the kit draws the number of standard deviations of every rppd term as gauss(1, 1, 1), so each rppd instance also sits one sigma of each term off its nominal value, about +0.1 % for these sizes. This offset is the same on all four phases of a stage, so it moves the notches slightly but adds no image. The nodal analysis below keeps it, because ngspice's samples carry it too.

.. include:: datasheet_tables.rst
   :start-after: .. part units
   :end-before: .. end units

8.2 Nodal Monte Carlo of the RCPF alone
---------------------------------------

The RCPF alone was analysed by nodal AC analysis (measure/nodal_montecarlo.py) with the element values of the ppf_rcpf schematic at tt, including the rppd heads and end capacitances and the series resistance of cap_cmim. Every phase is driven through 20 ohm, the buffer's output resistance, and every output is loaded with 327 fF, the output stage's input capacitance at 10 MHz at tt (model bench), as the rcpf bench does. Without mismatch the nodal network agrees with the rcpf bench on the schematic core to within 0.01 dB in image rejection and 0.001 dB in gain (``signoff sim signoff/ppf_rcpf.toml rcpf --corner tt --schematic``, run on this circuit). Each resistor and capacitor was drawn with its own mismatch, 4000 samples at seed 1, and the image rejection at 10 MHz was formed from the four transfers as the superposition code forms it, the worse of the two ports.

The distribution of the 30 samples of the whole filter at tt is given beside it in the following table. A third column gives 300 samples of the RCPF schematic alone in ngspice with the same source and load (``make rcpf-mismatch``, seeds 1 to 300), where it has been run.

.. include:: datasheet_tables.rst
   :start-after: .. part mismatch
   :end-before: .. end mismatch

.. figure:: datasheet_mismatch.png

   Image rejection at 10 MHz under mismatch: 30 samples of the whole filter (|run|, extracted core), 300 samples of the RCPF schematic alone in ngspice, and 4000 nodal samples of the RCPF schematic alone.

The nodal analysis and ngspice agree on the RCPF alone, within 0.3 dB in mean and spread. The whole filter sits about 3.7 dB lower in mean because its samples carry more than the RCPF's element mismatch. They also carry the mismatch of the buffers and of the output stages, and the extracted wiring of the core. Without mismatch the whole filter rejects the image at 10 MHz by 62.0 dB in this run, against 66.3 dB for the RCPF schematic alone in the nodal analysis and in the rcpf bench. The nodal analysis carries none of these. Its spread is also wider in dB, because the same random image added to the larger nominal image of the extracted core moves the rejection less. The worst of the 30 samples of the whole filter reads 53.6 dB, 25.6 dB above the specification's 28 dB.

8.3 Image budget at 10 MHz
--------------------------

The image that each term of the architecture's budget adds at 10 MHz at tt, relative to the wanted signal, is compared in the following table with the nodal analysis ("wakiq-polyphase architecture", section 4.2). A random term is read as three times the RMS length of the vector that it adds to the nominal image. Note that the budget's R ratio term of 1.2e-3 is such an image, and not the mismatch of an RC product, which reaches 3.7e-3 to 5.2e-3 at 3 sigma in one stage (section 8.1). With the 20 ohm source and the 327 fF load the nodal R ratio term comes out 7 % below the budget's figure.

.. include:: datasheet_tables.rst
   :start-after: .. part budget
   :end-before: .. end budget

9. Model
========

9.1 Equations
-------------

The real-number SystemVerilog model (model/) is written as the node equations of the filter. The RCPF carries a separate R for each phase of each stage and a separate capacitor in two halves, the fixed half from the stage's input phase to its output and the bank half from the same input phase to the bank's plate. It also carries the capacitance of every node to ground and between nodes (phase to phase, across stages and to the core's substrate net). The core's 16 nodes, its substrate and the 12 bank plates make 29 nodes. Each buffer is a gain, a first-order high-pass corner and an output resistance per phase, and each output stage a gain and an input capacitance per input. The network is integrated by the trapezoidal rule at 0.5 ns. Both ports are driven in turn by a cosine at the band's tone, and each output's phasor is taken by correlation over whole periods after settling, so that both records last 6 us. The image rejection is then formed from the four phasors exactly as the superposition code forms it.

The band is a parameter of the model. In band 1 each bank is in series with its switch's on resistance Ron to the stage output. Ron adds a real part to the capacitor branch, which fills each notch a little. In band 2 the switch is off and the plate is held to vdd by its hold. The plate's own capacitance to AC ground (the off switch, the hold and the plate's wiring), in series with the bank, is then a shunt from the stage's input phase. It loads the four phases alike, so it moves the poles but not the zeros, and the band-2 zeros are set by R and the fixed half alone ("wakiq-polyphase architecture", section 12.2). The model also carries the hold's resistance and the off switch's leakage from the plate to the output, which is a branch across the fixed half. The leakage resistance is lowest at fast_hot, 0.38 Mohm in stage 1, where the hold pulls the plate up against it and the plate settles 60 mV below vdd (model bench device run, fast_hot).

9.2 Parameters
--------------

The model bench writes one parameter file for each band at each corner, with the entries in the following table. Each line holds a name, two indices and a value.

.. list-table::
   :header-rows: 1

   * - Entry
     - Indices
     - Value
     - Band
   * - band
     - 0 0
     - 1 or 2
     - both
   * - step, freq, settle, window
     - 0 0
     - integration step (at most 0.5 ns), tone (10 MHz in band 1, 20 MHz in band 2), periods of settling and of correlation (50 and 10 in band 1, 100 and 20 in band 2)
     - both
   * - r
     - stage, phase
     - the stage's resistor
     - both
   * - c
     - stage, phase
     - fixed half of the capacitor, with the wiring across it
     - both
   * - cb
     - stage, phase
     - bank half of the capacitor, 0 for a stage without a bank
     - both
   * - ron
     - stage, phase
     - the bank switch's on resistance
     - 1
   * - roff
     - stage, phase
     - the off switch's leakage from the plate to the output
     - 2
   * - rhold
     - stage, phase
     - the hold's resistance from the plate to vdd
     - 2
   * - cg
     - node, 0
     - capacitance of a node to ground with the switch and hold in the band's state, on a plate in band 2 the off bank's residual
     - both
   * - cc
     - node, node
     - capacitance between two nodes
     - both
   * - rout
     - phase, 0
     - buffer output resistance at the tone
     - both
   * - gbuf, fhp
     - port, 0
     - buffer gain at the tone and its high-pass corner
     - both
   * - cin, gout
     - phase or port, 0
     - output stage's input capacitance and gain at the tone
     - both

Nodes 0 to 15 are the core's levels (4 level + phase), node 16 its substrate and node 17 + 4 (stage - 1) + phase the bank plate of that stage and phase. A file holds only its own band's switch entries.

9.3 Fit at each corner
----------------------

The model bench fits the model at each corner of the sign-off run from block runs of the same netlists that the other benches simulate. The core's capacitances are read from its netlist, with the values of cap_cmim and of rppd's capacitance to its body taken from AC runs of each device geometry at the corner. Each bank's switch and hold are run together at the corner in the state of each band, with the output at the core's common mode and the plate driven through 1 F, so that the plate sits at the DC level that its devices give it. Their admittances at 10 MHz give Ron, the hold, the leakage and the capacitance of the plate and the output to ground. The model is reciprocal, so it keeps the off switch's conductance from the plate into the output and not the smaller one seen from the output. Each stage's R is then fitted in band 1, one scale for its four phases, so that the model's six image notches (three at each output port) match those of an AC run of the core alone (benches/model_core.sp). Band 2 takes the same R, and its six notches are compared with a band-2 run of the core alone (benches/model_core2.sp). The buffers' gain, high-pass corner and output resistance and the output stages' gain and input capacitance come from AC runs of those blocks at the corner, at 10 and 20 MHz, biased by ppf_bias. The bench then runs the model in Verilator and in Icarus Verilog in both bands, and the whole circuit in AC in each band, as the ac bench drives it and with band at vdd for band 2 (benches/ac2.sp). Band 2 is judged at 20 MHz by the own rows model_agreement2, model_gain2_low and model_gain2_high, which hold the model within 3 dB of the transistors and its passband gain to 0 plus or minus 3 dB. The buffer's output resistance and the output stage's input capacitance at tt also set the source and the load of the rcpf bench and of the nodal analysis (section 8.2).

9.4 Figures
-----------

The figures of the model bench in |run| are given in the following table, with the block figures that the model takes at each corner, in both bands.

.. include:: datasheet_tables.rst
   :start-after: .. part model
   :end-before: .. end model

The model agrees with the transistors within 0.05 dB at 10 MHz in band 1 and within 0.10 dB at 20 MHz in band 2 at every corner, against 3 dB, and Verilator and Icarus Verilog give the same phasors in both bands. The largest error in each band is at tt, where the tone lies 2.7 % above the extracted core's middle notch (9.74 MHz in band 1 and 19.38 MHz in band 2) and the rejection is highest and most sensitive to the middle stage's RC product (design review R5). The model's passband gain reads 0.02 to 0.23 dB above the whole circuit's gain at 10 MHz, the most at fast_hot.

The model of the banked core in both bands is compared with the transistors in the following table. Its figures come from the model bench at each corner (``signoff sim signoff/polyphase.toml model --corner CORNER --schematic``), on the schematic netlists of every block, the core's included, so the model's R needs no scaling there. Verilator and Icarus Verilog give the same phasors in both bands at every corner.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow_cold
     - slow_hot
     - fast_cold
     - fast_hot
   * - Band 1: image rejection at 10 MHz, model (dB)
     - 64.92
     - 46.09
     - 45.47
     - 46.04
     - 46.96
   * - Band 1: image rejection at 10 MHz, transistors (dB)
     - 64.86
     - 46.10
     - 45.47
     - 46.05
     - 46.96
   * - Band 1: model against transistors (dB)
     - 0.060
     - 0.011
     - 0.00011
     - 0.0074
     - 0.00075
   * - Band 2: image rejection at 20 MHz, model (dB)
     - 65.20
     - 46.10
     - 45.48
     - 46.05
     - 46.97
   * - Band 2: image rejection at 20 MHz, transistors (dB)
     - 65.36
     - 46.12
     - 45.49
     - 46.05
     - 46.95
   * - Band 2: model against transistors (dB)
     - 0.16
     - 0.016
     - 0.012
     - 0.0012
     - 0.025
   * - Band 1: passband gain at 10 MHz, model, transistors (dB)
     - 1.89, 1.76
     - 2.24, 2.19
     - 1.20, 1.07
     - 2.35, 2.18
     - 0.85, 0.59
   * - Band 2: passband gain at 20 MHz, model, transistors (dB)
     - 1.32, 1.27
     - 1.65, 1.70
     - 0.65, 0.63
     - 1.77, 1.67
     - 0.27, 0.13
   * - Band 2: worst notch with band 1's R against the core alone (%)
     - 0.000049
     - 0.000030
     - 0.000032
     - 0.000084
     - 0.00025
   * - Bank Ron, stages 1, 2, 3 (ohm)
     - 35.5, 78.0, 194
     - 61.9, 136, 339
     - 59.8, 131, 328
     - 21.7, 47.7, 119
     - 36.0, 79.0, 197
   * - Off bank's plate to ground, stages 1, 2, 3 (fF)
     - 56.3, 31.8, 27.4
     - 55.9, 31.5, 27.0
     - 57.5, 32.3, 27.0
     - 55.9, 32.0, 27.7
     - 55.9, 31.8, 27.2
   * - Hold, stage 1 (kohm)
     - 398
     - 373
     - 676
     - 275
     - 602
   * - Off switch's leakage, stage 1 (Mohm)
     - 26.6
     - 55900
     - 3.79
     - 86.7
     - 0.38

Of band 2's 0.16 dB at tt, 0.156 dB is the trapezoidal rule's frequency warping at 0.5 ns against an exact AC solution of the same parameters, about four times band 1's at twice the tone, and 0.006 dB lies between that AC solution and the transistors. With band 1's R, the model's band-2 notches lie within 0.00025 % of those of the schematic core alone in band 2, so the residual, the hold and the leakage place them as the core does.

On the drawn core, extracted with capacitance only (model bench at tt, ``signoff sim signoff/polyphase.toml model --corner tt``, extracted core), the model rejects the image by 61.78 dB at 10 MHz in band 1 against 61.82 dB on transistors, and by 60.27 dB at 20 MHz in band 2 against 60.37 dB. Its passband gain reads 1.21 dB in band 1 against 1.11 dB and 0.28 dB in band 2 against 0.27 dB. The R fit meets band 1's notches within 0.0074 % with scales of 1.000, 1.000 and 0.9999, and with that R band 2's notches lie within 0.041 % of the extracted core's. The off bank's plate carries 164, 86 and 62 fF to ground in stages 1 to 3, where the schematic gives 56, 32 and 27 fF, so the plates' wiring adds the larger part. Ron, the hold and the leakage are those of the schematic.

The speed figures are band 1's. They compare the model's two records of 6 us each, with the simulator's own start, against the analysis time of one ngspice transient of the whole circuit over one such record, so they favour ngspice by about a factor of 2.

A slip in a buffer or an output stage that is the same on every phase does not move the image rejection of a four-fold symmetric network (design review D5). The model's own gain rows therefore hold its passband gain to 0 plus or minus 3 dB, and the planted fault outstage_loads_long (both output-stage loads drawn 9.95 um long in place of 5.95 um) is entered twice. It fails the passband gain row on transistors (5.01 dB at slow_cold) and the model's gain row (4.76 dB at slow_cold), and signoff reports both caught in |run|.

10. Layout
==========

Only the RCPF core is drawn. Each stage is its own 4 x 4 array of unit capacitors in which every row and column holds each phase once. Each phase's fixed half is a pair of units mirrored through the array centre in the top and bottom rows, and its bank a pair in the middle rows, so both halves keep their centroid at the centre and every phase has the same neighbours. A ring of narrow dummy strips surrounds each array, and in stages 1 and 2 a vss shield stands between the columns. Each stage's resistors are split into two series halves, interdigitated with a dummy bar at each end. The four phases are routed with equal length and equal neighbours. Each stage's bank switches and holds stand in one n-well, one unit a phase at equal pitch, those of stages 2 and 3 over their own arrays and those of stage 1 over stage 2, beside the band inverter. The drawn core is shown below.

.. figure:: ppf_rcpf_layout.png

   The drawn RCPF core, 442.1 by 215.5 um, metals, vias, MIM, poly, active and n-well.

The core alone is judged by its own sign-off configuration, whose figures are given in the following table from |core-run| (``signoff run signoff/ppf_rcpf.toml``), on the extracted layout. Its bench drives the four phases through 20 ohm, the buffer's output resistance at 10 MHz, and loads each output with 327 fF, the output stage's input capacitance at 10 MHz (model bench, tt).

.. include:: datasheet_tables.rst
   :start-after: .. part core
   :end-before: .. end core

11. Limitations
===============

The following are not covered by this datasheet or by the runs behind it.

- The buffers, the output stages and the bias are not drawn. Their figures come from schematics with the kit's wire loads, and their own rows are met on the schematic only (section 4.4).
- The model holds each buffer and output stage to one real gain at each band's tone, so it is fitted for the figures at 10 and 20 MHz and does not follow the gain's slope over either band.
- The start-up fault (the start-up device left open) fails the start-up row at tt, slow_cold and fast_cold only. At slow_hot and fast_hot the core starts from leakage within the 2 us row (1.31 and 0.73 us), so the fault is not seen at those corners.
- A change of band was not simulated. Each band is judged as a static state from its own operating point.
- Band 2 is judged by the IP's own rows, as the specification has none for it, and its mismatch by 30 samples at tt only.
- The supply current in power-down is bounded at tt only. At the hot corners it is leakage, and it is printed only (section 5.2).
- The wake-up was simulated from the settled powered-down state only, the operating point with pd high. A wake-up soon after a power-up with pd high, or after a short stay in power-down, and repeated cycles were not simulated.
- Noise comes from .noise only. No transient noise was simulated.
- Mismatch was run at tt only, with 30 samples of the whole filter in each band.
- Power-down and wake-up were simulated in band 1 only.
- The corner crossings outside the five sign-off corners were run once outside CI ("Operating points", section 3), and are not part of these tables.
- THD counts harmonics 2 to 9 of one tone at 400 mVppd, 10 MHz in band 1 and 20 MHz in band 2. Intermodulation and the input range above full scale were not simulated.
