================
Operating points
================

The figures below were taken on the filter before its second band was built, that is without the core's bank switches and with the output stage's Rs at 870 ohm, unless a section names a later run. The bank switches load only the core, and Rs sets only the output stage's degeneration, so the bias currents, the buffers' operating points and the levels of sections 1 and 5 are unchanged, while the output stage's and the core's figures move by the amounts the README and the datasheet give from the sign-off run of the banked filter.

1. Typical corner
=================

The filter is biased from ppf_bias. Its constant-gm core sets the buffers' sinks and current sources, a blend of the core's PTAT current and a Vbe/R current from a substrate pnp sets ntail, and two replicas set vg_buf for the followers and vg_pair for the output pairs' gates. Each buffer is a super source follower, in which the sink MS holds the follower MF's current and the shunt MH and the current source MC share the load current. The figures below come from the sign-off run ``signoff run signoff/polyphase.toml`` at tt (1.2 V, 27 C), in which the RCPF core is the extracted layout and the other blocks are their schematic netlists. The supply, core, current-source and tail currents, V_cs, vg_pair and the tail product come from the startup bench's operating point. The RCPF common mode and the load drop are taken by the thd bench over the last 16 periods of a full-scale quadrature tone (400 mVppd per port at 10 MHz). The currents of MF, MS, MH, MN5 and its parts and MN10, and the tail drains, come from an operating point of the startup bench's deck in a scratch copy, not kept in the project, on the circuit before the power-down hold, except MH's, which is taken from an operating point of the circuit with the power-down hold (scratch deck, every block on its schematic). MC's wider gate diode raised MH's share from 55 to 58 uA, and the supply current above, 60 uA higher than before, is this circuit's.

.. list-table::
   :header-rows: 1

   * - Quantity
     - Value
   * - Supply current
     - 3073 uA
   * - Core current (MN1)
     - 12.5 uA
   * - ntail unit current (MN5), PTAT part (MP4) and Vbe/R part (MP15 less MN13)
     - 12.6 uA, 5.1 uA and 7.5 uA
   * - Buffer follower MF, each side
     - 193 uA
   * - Buffer sink MS, each side
     - 190 uA
   * - Buffer shunt MH, each side
     - 58 uA
   * - Buffer current source MC, each side
     - 248 uA
   * - Output tail current, each side
     - 401 uA
   * - Pair replica MN10
     - 100 uA
   * - V_cs, vdd minus the RCPF input level
     - 0.291 V
   * - RCPF common mode at full scale
     - 0.909 V
   * - Output-pair gate bias vg_pair
     - 0.782 V
   * - Tail drains (pair sources)
     - 0.360 V
   * - Output-stage load drop at full scale
     - 0.323 V
   * - Tail current times a 2 x 20 um rppd bar
     - 1.051 V

The margin of each device above its knee is the PSP output vsat, which is abs(vds) minus vdss, taken at its smallest over the analysed periods. The rule is at least 50 mV for every current source, sink, tail, pair and bias device. The buffer group holds the current sources MC, the sinks MS, the gate-bias feeds ME and the sink reference MR. The bias group holds every device of ppf_bias that is not diode connected, except the start-up and power-down devices, and the pair replica MN10. The margins at typical are listed in the following table.

.. list-table::
   :header-rows: 1

   * - Group
     - Devices, in the bench's order
     - Least margin (mV)
   * - Buffer current sources
     - xbuf_i MCp, MCn; xbuf_q MCp, MCn
     - 73.2, 73.2, 73.1, 73.2
   * - Buffer sinks
     - xbuf_i MSp, MSn; xbuf_q MSp, MSn
     - 184, 184, 184, 184
   * - Buffer gate-bias feeds and sink reference
     - xbuf_i MEp, MEn; xbuf_q MEp, MEn; xbuf_i MR; xbuf_q MR
     - 681, 681, 681, 681, 831, 831
   * - Followers (not ruled)
     - xbuf_i MFp, MFn; xbuf_q MFp, MFn
     - 326, 326, 326, 326
   * - Output pairs
     - xout_i M1, M2; xout_q M1, M2
     - 219, 219, 219, 219
   * - Output tails
     - xout_i M3, M4; xout_q M3, M4
     - 128, 128, 128, 128
   * - Bias
     - MN2, MN2C, MP2, MP3, MP4, MP15, MN6, MN7, MN7C, MN8, MN9, MN9C, MP8, MN10, MP11, MN12, MN13, MP13, MP14
     - 106, 417, 813, 544, 326, 705, 674, 183, 416, 384, 179, 316, 295, 301, 360, 265, 243, 357, 361

2. Corners
==========

The thd and startup benches ran at each sign-off corner in the same sign-off run, with the RCPF core extracted. The least margin of each group, the levels and the currents are given in the following table. The follower currents, the tail drains and the pair's Vgs come from the scratch operating points of the startup deck.

.. list-table::
   :header-rows: 1

   * - Quantity
     - tt
     - slow_cold
     - slow_hot
     - fast_cold
     - fast_hot
   * - Buffer current sources MC (mV)
     - 73.1
     - 66.4
     - 66.6
     - 90.7
     - 87.7
   * - Buffer sinks MS (mV)
     - 184
     - 250
     - 141
     - 202
     - 85.3
   * - Buffer feeds ME and reference MR (mV)
     - 681
     - 532
     - 538
     - 836
     - 604
   * - Followers MF, not ruled (mV)
     - 326
     - 228
     - 143
     - 483
     - 161
   * - Output pairs (mV)
     - 219
     - 147
     - 113
     - 301
     - 63.3
   * - Output tails (mV)
     - 128
     - 134
     - 70.7
     - 179
     - 85.9
   * - Bias (mV)
     - 106 (MN2)
     - 81.0 (MN2)
     - 90.2 (MN12)
     - 82.5 (MN2)
     - 95.1 (MN7)
   * - RCPF common mode (V)
     - 0.909
     - 0.824
     - 0.761
     - 1.033
     - 0.735
   * - vg_pair (V)
     - 0.782
     - 0.859
     - 0.750
     - 0.805
     - 0.679
   * - Tail drains (V)
     - 0.360
     - 0.336
     - 0.346
     - 0.386
     - 0.371
   * - Pair Vgs (V)
     - 0.421
     - 0.523
     - 0.404
     - 0.420
     - 0.308
   * - Load drop (V)
     - 0.323
     - 0.318
     - 0.311
     - 0.345
     - 0.331
   * - Buffer current source MC (uA)
     - 248
     - 135
     - 273
     - 264
     - 396
   * - Buffer follower MF (uA)
     - 193
     - 115
     - 220
     - 201
     - 306
   * - Tail current (uA)
     - 401
     - 364
     - 347
     - 478
     - 449
   * - Tail current times rppd bar (V)
     - 1.051
     - 1.038
     - 1.018
     - 1.119
     - 1.081
   * - Against tt (%)
     - 0
     - -1.3
     - -3.2
     - +6.4
     - +2.8

At 1.08 V and 125 C the pair's Vgs spreads by 0.11 V between ff and ss (0.308 V at fast_hot, 0.419 V at ss, 125 C, best-case R and C). The replica MN10 carries that spread into vg_pair, so the tail drains stay between 0.336 and 0.386 V at every corner and crossing, and the pair takes the rest of the stack under the load drop. The pair keeps its least margin, 63.3 mV, at fast_hot, and the tails theirs, 70.7 mV, at slow_hot.

3. Crossings
============

``make crossings`` runs the ac, thd and startup benches outside CI at four crossings of process, passives, supply and temperature. It was run on the circuit before the power-down hold, with the RCPF core extracted, and its results are given in the following table. It was run again on the circuit with the power-down hold on 2026-12-23: every row holds, the passband gain reads -0.34 to 1.99 dB, the THD -55.7 dBc at worst, the start-up 0.78 us at worst, and the least margin above a knee 63.4 mV (63.3 mV before). It was run once more on the banked filter on 2026-12-23, with the RCPF core extracted: every row holds, the passband gain reads -0.33 to 2.08 dB (2.08 dB at ff_cold_rworst, over the own row gain_centred_high, which is judged at the sign-off corners only), the THD -54.8 dBc at worst, the start-up 0.78 us at worst and the least margin above a knee 63.7 mV. The tail drains come from scratch operating points of the startup deck at each crossing. ff, 125 C, 1.08 V with best-case R and C is the fast_hot corner itself, and the crossings run gives the same figures there as the sign-off run.

.. list-table::
   :header-rows: 1

   * - Quantity
     - ss, 125 C, 1.08 V, best-case R and C
     - ff, 125 C, 1.08 V, best-case R and C
     - ff, -40 C, 1.32 V, worst-case R and C
     - ss, -40 C, 1.08 V, best-case R and C
   * - Image rejection, 7 to 14 MHz (dB)
     - 44.92
     - 44.92
     - 44.91
     - 44.85
   * - Passband gain (dB)
     - -0.16 to 0.34
     - -0.34 to 0.18
     - 1.55 to 1.99
     - 0.97 to 1.53
   * - THD (dBc)
     - -57.0
     - -56.2
     - -55.7
     - -63.5
   * - Start-up (us)
     - 0.58
     - 0.69
     - 0.66
     - 0.85
   * - Buffer current sources MC (mV)
     - 80.6
     - 87.7
     - 85.3
     - 73.7
   * - Buffer sinks MS (mV)
     - 147
     - 85.3
     - 196
     - 252
   * - Output pairs (mV)
     - 92.8
     - 63.3
     - 307
     - 136
   * - Output tails (mV)
     - 68.1
     - 85.9
     - 181
     - 134
   * - Bias (mV)
     - 81.1 (MN12)
     - 95.1 (MN7)
     - 73.0 (MN2)
     - 86.7 (MP4)
   * - Tail drains (V)
     - 0.357
     - 0.371
     - 0.381
     - 0.340
   * - Buffer current source MC (uA)
     - 340
     - 396
     - 219
     - 168
   * - Tail current times rppd bar (V)
     - 1.056
     - 1.081
     - 1.108
     - 1.056
   * - Against tt (%)
     - +0.4
     - +2.8
     - +5.4
     - +0.4

The margins of the bias devices at the two hot crossings, from the same run, are listed in the following table in the bench's order.

.. list-table::
   :header-rows: 1

   * - Device
     - Role
     - ss, 125 C, best-case R and C (mV)
     - ff, 125 C, best-case R and C (mV)
   * - MN2
     - core device under Rb
     - 173
     - 157
   * - MN2C
     - core cascode
     - 102
     - 215
   * - MP2
     - core mirror
     - 626
     - 698
   * - MP3
     - cascode-bias feed
     - 216
     - 330
   * - MP4
     - PTAT part of ntail
     - 95
     - 283
   * - MP15
     - Vbe/R part of ntail
     - 522
     - 605
   * - MN6
     - pbias copy
     - 492
     - 586
   * - MN7
     - V_cs current
     - 162
     - 95
   * - MN7C
     - V_cs cascode
     - 166
     - 228
   * - MN8
     - replica follower current
     - 163
     - 249
   * - MN9
     - pair replica current
     - 160
     - 98
   * - MN9C
     - pair replica cascode
     - 119
     - 285
   * - MP8
     - pair replica source
     - 145
     - 243
   * - MN10
     - pair replica
     - 267
     - 152
   * - MP11
     - Vbe/R loop
     - 171
     - 227
   * - MN12
     - Vbe/R loop mirror
     - 81
     - 157
   * - MN13
     - Vbe/R loop mirror into ntail
     - 229
     - 145
   * - MP13
     - feed into Q1
     - 377
     - 388
   * - MP14
     - feed into RV
     - 377
     - 394

4. Noise by contributor
=======================

The noise bench writes the noise of every device at 10 and 20 MHz, and measure/noise_contributors.py refers each device's share to the driven port as .noise refers the total (onoise of port 1 over abs(T11)). The contributors at 10 MHz at tt are given in the following table for the circuit before the power-down, buffer and output-stage redesign and for the final circuit. Both columns are the noise bench at tt with the RCPF core extracted. The final column comes from the sign-off run ``signoff run signoff/polyphase.toml``. The earlier column comes from ``signoff sim signoff/polyphase.toml noise --corner tt`` on the circuit at commit b006eef, the last before the redesign. Its seven largest devices of each block agree to the printed digit with the ``--table 7`` listing of the same bench on that circuit, which lists too few of the core's resistors to group them by stage. Port 1 is driven, so the output stage of port 2 adds nothing, and both buffers add through the core.

The drawn core splits every resistor into two series halves, and the extraction lists each half as its own rppd. The core's halves are grouped by stage below. In stages 2 and 3 the four halves of the two resistors in the paths of phases 0 and 180 (ending at b0 and b180 in stage 2, at o0 and o180 in stage 3) carry more than the other four, and port 1's outputs are o0 and o180. The eight halves of stage 1 carry about the same. Capacitors and the dummy bars add nothing. A figure marked "each" is one device of a group of equal devices, and a block's total is the root sum of squares of its devices.

.. list-table::
   :header-rows: 1
   :widths: 18 52 15 15

   * - Block
     - Contributor
     - Before (nV/rtHz)
     - After (nV/rtHz)
   * - Output stage
     - Degeneration Rs (R3)
     - 14.0
     - 8.8
   * - Output stage
     - Tails M3 and M4, each
     - 12.9
     - 7.7
   * - Output stage
     - Loads R1 and R2, each
     - 9.9
     - 5.7
   * - Output stage
     - Gate-bias rhigh RG1 and RG2, each
     - 5.8
     - 3.8
   * - Output stage
     - Pair M1 and M2, each
     - 4.8
     - 2.6
   * - Output stage
     - Whole block
     - 29.0
     - 17.4
   * - RCPF core
     - Stage 3, four halves into o0 and o180, each
     - 9.5
     - 8.6
   * - RCPF core
     - Stage 3, other four halves, each
     - 2.2
     - 2.0
   * - RCPF core
     - Stage 3, whole stage
     - 19.5
     - 17.7
   * - RCPF core
     - Stage 2, four halves into b0 and b180, each
     - 3.6
     - 3.3
   * - RCPF core
     - Stage 2, other four halves, each
     - 2.2
     - 2.0
   * - RCPF core
     - Stage 2, whole stage
     - 8.4
     - 7.7
   * - RCPF core
     - Stage 1, eight halves, each
     - 1.6
     - 1.7
   * - RCPF core
     - Stage 1, whole stage
     - 4.4
     - 4.9
   * - RCPF core
     - Whole core
     - 21.7
     - 19.9
   * - Buffer, port 1
     - Followers MFp and MFn, each
     - 2.2
     - 2.5
   * - Buffer, port 1
     - Current sources MCp and MCn, each
     - 2.2
     - 0.25
   * - Buffer, port 1
     - Sinks MSp and MSn, each
     - none
     - 1.6
   * - Buffer, port 1
     - Gate-bias rhigh Rp and Rn, each
     - 0.8
     - 0.8
   * - Buffer, port 1
     - RX, MG, MZ, ME, RZ and MH, each
     - none
     - 0.3 or less
   * - Buffer, port 1
     - Whole block
     - 4.6
     - 4.5
   * - Buffer, port 2
     - Whole block, same devices as port 1
     - 4.6
     - 4.4
   * - Bias
     - Whole block
     - 0.0
     - 0.0
   * - Total
     - Input-referred noise at 10 MHz
     - 36.8
     - 27.2

The output stage fell from 29.0 to 17.4 nV/rtHz. Each tail now carries 400 uA in place of 200 uA, Rs and RL are about half their former values, the pair is four times as wide, and the gate coupling of 8 pF in place of 2 pF with 125 kohm in place of 250 kohm of gate-bias rhigh lowers that resistor's share. The core's share referred to the port fell by 0.75 dB, close to the rise of the buffers' gain into the core, which read -1.11 to -1.42 dB over 7 to 14 MHz before and -0.39 to -0.41 dB after (ac bench at tt on both circuits, the earlier one in the same way as its noise run). The core is now the largest block, and its third stage alone gives 17.7 nV/rtHz. In the buffer the current sources' share fell from 2.2 to 0.25 nV/rtHz each, and the sinks, which the earlier buffer did not have, give 1.6 nV/rtHz each.

5. Power-down
=============

In power-down the divider RD1 and RD2 holds vg_buf, and through MW2 and the buffers' MY switches it also holds vg_pair and the RCPF's inputs, so the followers' gates, the RCPF and the output pairs' gates share one level. The following table sets that level against the running vg_buf and gives the current of each buffer's drain clamp MZ in use. The figures come from operating points of two scratch decks on the shared fixture and the circuit with the power-down hold, with pd high for the hold and pd low for the rest (core extracted for the hold, every block on its schematic for MZ), not kept in the project.

.. list-table::
   :header-rows: 1

   * - Corner
     - Hold with pd high
     - Running vg_buf
     - Running RCPF input level
     - Running vg_pair
     - MZ in use, each
   * - tt
     - 0.455 V
     - 0.518 V
     - 0.908 V
     - 0.782 V
     - 78 pA
   * - slow_cold
     - 0.457 V
     - 0.366 V
     - 0.824 V
     - 0.859 V
     - 0.16 pA
   * - slow_hot
     - 0.273 V
     - 0.388 V
     - 0.760 V
     - 0.750 V
     - 0.93 nA
   * - fast_cold
     - 0.557 V
     - 0.651 V
     - 1.031 V
     - 0.805 V
     - 11 pA
   * - fast_hot
     - 0.083 V
     - 0.443 V
     - 0.734 V
     - 0.679 V
     - 10.7 nA

MZ now takes its gate from pd and carries only leakage in use, against the sink's 114 to 303 uA. The hold lies within 0.10 V of the running vg_buf at tt, slow_cold and fast_cold. At 125 C the leakage of the followers' wells through the divider's 1.2 Mohm pulls it 115 mV (slow_hot) and 359 mV (fast_hot) under ("Design notes", note 8.6). Each output stage's gate coupling holds about zero charge in power-down, against the RCPF level less vg_pair in use, which is 0.126 V at tt and -0.035 V at slow_cold.

6. Mismatch by block
====================

``make mismatch-split`` runs the ac bench on 200 mismatch samples at tt, seeds 1 to 200 as signoff gives a row's samples, and runs each sample six times at its seed: with the kit's mismatch on in every block, in one block alone and in none. The blocks are the two buffers, the RCPF core, the two output stages and the bias, each with every device of its cell. A block's mismatch is switched off by mm_ok=0 on its devices in a copy of the netlist. The kit's library then draws nothing for those devices, and the devices after them would take their draws, so the bench (measure/mismatch_split.py) simulates a copy of the library in which every device draws as it does with every block on. The variant with every block on gives the ac bench's own figures at each of the 200 seeds, and the variant with none gives one figure at every seed. The run was made on 2026-12-23 on the circuit with the power-down hold, before the second band, with the RCPF core extracted and the other blocks on their schematics. The image rejection of the worse output port, at 10 MHz and at its lowest over 7 to 14 MHz, is given in the following table.

.. list-table::
   :header-rows: 1

   * - Mismatch on
     - 10 MHz, worst (dB)
     - 10 MHz, median (dB)
     - 7 to 14 MHz, worst (dB)
     - 7 to 14 MHz, median (dB)
   * - Every block
     - 53.81
     - 58.77
     - 43.12
     - 44.39
   * - Buffers
     - 57.87
     - 60.48
     - 44.37
     - 44.77
   * - RCPF core
     - 54.47
     - 59.09
     - 43.17
     - 44.40
   * - Output stages
     - 61.55
     - 61.55
     - 44.87
     - 44.87
   * - Bias
     - 61.55
     - 61.55
     - 44.87
     - 44.87
   * - No block
     - 61.55
     - 61.55
     - 44.87
     - 44.87

The RCPF core sets the worst figure, 54.47 dB alone at 10 MHz and 43.17 dB over the band, and the buffers follow at 57.87 dB. The output stages and the bias move no printed digit, because each port's rejection is taken through one output stage, whose gain is then the same for both sequences, and the bias feeds both buffers and both output stages alike. The same target on the circuit before the power-down hold read 52.78 dB with every block on, 55.26 dB for the buffers and 53.60 dB for the core, the review's figures. The buffers gained most: their sink reference MR and MB, which set most of their share there, is now twice as wide and ME and MG four times, so the mismatch of each buffer's currents against the other's is smaller. The core itself did not change, and its figure moved because every device added to the buffers and the bias shifts the kit's draw sequence, so a seed does not draw the same values on the two circuits.

In the core the rppd set the figure. With the mismatch on in the rppd alone the earlier run gave 53.50 dB at 10 MHz, and in the cap_cmim alone 60.77 dB (scratch copies of the same target, not kept). The bars are 3 um wide, so the kit gives them sigma R of 0.17, 0.15 and 0.12 % in stages 1 to 3 against 0.012 to 0.028 % for the units of C. Bars sqrt(2) as wide at the same number of squares would double their area, add about 0.0015 mm2 to the drawn core and lower the core's image by about 1.8 dB by estimate. The aim of 55 dB at 10 MHz of 200 samples is therefore not met (53.81 dB). The change is a redraw of the core. When the banks were drawn the bars were kept at 3 um, because bars sqrt(2) as wide and as long lengthen every resistor row by up to 12 um (stage 3's halves from 28.83 to 40.8 um), which by estimate raises the core's bounding box by about 5,300 um2 to about 100,600 um2, over the own area row of 100,000 um2 (95,277 um2 as drawn). The banked filter's own mismatch rows read 55.33 dB at 10 MHz in band 1 and 53.67 dB at 20 MHz in band 2, each the worst of 30 samples at tt (sign-off run).

With no block's mismatch on the bench reads 61.55 dB at 10 MHz and 44.87 dB over the band, against 62.03 and 44.89 dB in the run without mismatch. With mm_ok=0 the kit's rppd and rhigh still sit one sigma of each term off their nominal values, as noted in the datasheet (section 8.1). A scratch copy of the library without that offset gave 62.03 and 44.89 dB for the same variant.
