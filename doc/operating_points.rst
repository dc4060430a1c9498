================
Operating points
================

1. Typical corner
=================

The filter is biased from ppf_bias. Its constant-gm core sets the followers' current, a blend of the core's PTAT current and a Vbe/R current from a substrate pnp sets ntail, and two replicas set vg_buf for the followers and vg_pair for the output pairs' gates. The currents, V_cs and the tail product below are printed by the startup bench from its operating point, and the margins by the thd bench over the last 16 periods of a full-scale quadrature tone (400 mVppd per port at 10 MHz). Both figures come from the sign-off run ``signoff run signoff/polyphase.toml`` at tt (1.2 V, 27 C), in which the RCPF core is the extracted layout and the other blocks are their schematic netlists. The tail-drain level, vg_pair and the pair's Vgs come from an operating point of the whole filter on the schematic netlists in a scratch deck, not kept in the project.

.. list-table::
   :header-rows: 1

   * - Quantity
     - Value
   * - Supply current
     - 2185 uA
   * - Core current (MN1)
     - 12.5 uA
   * - ntail unit current (MN5), PTAT part and Vbe/R part
     - 12.6 uA, 5.1 uA and 8.1 uA
   * - Follower current, each side
     - 267 uA
   * - Output tail current, each side
     - 201 uA
   * - V_cs, vdd minus the RCPF input level
     - 0.292 V
   * - RCPF common mode at full scale
     - 0.907 V
   * - Output-pair gate bias vg_pair
     - 0.814 V
   * - Tail drains (pair sources)
     - 0.360 V
   * - Output-stage load drop
     - 0.309 V
   * - Tail current times a 2 x 20 um rppd bar
     - 0.526 V

The margin of each device above its knee is the PSP output vsat, which is abs(vds) minus vdss, taken at its smallest over the analysed periods. The rule is at least 50 mV for every current source, tail, pair and bias device. The bias group holds every device of ppf_bias that is not diode connected, except the start-up devices, and the pair replica MN10. The margins at typical are listed in the following table.

.. list-table::
   :header-rows: 1

   * - Group
     - Devices, in the bench's order
     - Least margin (mV)
   * - Buffer current sources
     - xbuf_i MCp, MCn; xbuf_q MCp, MCn
     - 86, 86, 86, 86
   * - Followers (not ruled)
     - xbuf_i MFp, MFn; xbuf_q MFp, MFn
     - 687, 687, 687, 687
   * - Output pairs
     - xout_i M1, M2; xout_q M1, M2
     - 250, 250, 250, 250
   * - Output tails
     - xout_i M3, M4; xout_q M3, M4
     - 131, 131, 131, 131
   * - Bias
     - MN2, MN2C, MP2, MP3, MP4, MP15, MN6, MN7, MN7C, MN8, MN9, MN9C, MP8, MN10, MP11, MN12, MN13, MP13, MP14
     - 106, 417, 813, 544, 326, 705, 674, 183, 417, 360, 179, 316, 263, 323, 360, 265, 243, 357, 361

2. Corners
==========

The thd and startup benches ran at each sign-off corner in the same sign-off run, with the RCPF core extracted. The least margin of each group, the levels and the currents are given in the following table. The tail drains and the pair's Vgs come from the scratch operating points on the schematic netlists.

.. list-table::
   :header-rows: 1

   * - Quantity
     - tt
     - slow_cold
     - slow_hot
     - fast_cold
     - fast_hot
   * - Buffer current sources (mV)
     - 85.6
     - 82.1
     - 72.4
     - 108
     - 91.4
   * - Output pairs (mV)
     - 250
     - 179
     - 141
     - 332
     - 88.1
   * - Output tails (mV)
     - 131
     - 140
     - 72.8
     - 182
     - 84.9
   * - Bias (mV)
     - 106 (MN2)
     - 81.0 (MN2)
     - 90.1 (MN12)
     - 82.5 (MN2)
     - 95.2 (MN7)
   * - RCPF common mode (V)
     - 0.907
     - 0.822
     - 0.765
     - 1.027
     - 0.738
   * - Tail drains (V)
     - 0.360
     - 0.335
     - 0.345
     - 0.385
     - 0.369
   * - Pair Vgs (V)
     - 0.454
     - 0.550
     - 0.441
     - 0.451
     - 0.348
   * - Load drop (V)
     - 0.309
     - 0.305
     - 0.298
     - 0.329
     - 0.317
   * - Follower current (uA)
     - 267
     - 158
     - 321
     - 257
     - 444
   * - Tail current (uA)
     - 201
     - 182
     - 174
     - 239
     - 225
   * - Tail current times rppd bar (V)
     - 0.526
     - 0.519
     - 0.509
     - 0.560
     - 0.540
   * - Against tt (%)
     - 0
     - -1.3
     - -3.2
     - +6.4
     - +2.7

At 1.08 V and 125 C the pair's Vgs spreads by 0.11 V between ff and ss (0.348 V at fast_hot, 0.458 V at ss_hot_rbest). The replica MN10 carries that spread into vg_pair, so the tail drains stay between 0.34 and 0.39 V at every corner and crossing, and the pair takes the rest of the stack under the load drop.

3. Crossings
============

``make crossings`` runs the ac, thd and startup benches outside CI at four crossings of process, passives, supply and temperature. It was run once on the final circuit, with the RCPF core extracted, and its results are given in the following table. The tail drains come from the scratch operating points on the schematic netlists. ff, 125 C, 1.08 V with best-case R and C is the fast_hot corner itself.

.. list-table::
   :header-rows: 1

   * - Quantity
     - ss, 125 C, 1.08 V, best-case R and C
     - ff, 125 C, 1.08 V, best-case R and C
     - ff, -40 C, 1.32 V, worst-case R and C
     - ss, -40 C, 1.08 V, best-case R and C
   * - Image rejection, 7 to 14 MHz (dB)
     - 44.91
     - 44.91
     - 44.91
     - 44.85
   * - Passband gain (dB)
     - -1.79 to -1.12
     - -1.87 to -1.21
     - -0.36 to 0.23
     - -0.84 to -0.08
   * - THD (dBc)
     - -64.5
     - -62.1
     - -65.5
     - -65.5
   * - Start-up (us)
     - 0.68
     - 0.61
     - 0.67
     - 0.71
   * - Buffer current sources (mV)
     - 81.6
     - 91.4
     - 105
     - 85.6
   * - Output pairs (mV)
     - 119
     - 88.1
     - 340
     - 168
   * - Output tails (mV)
     - 67.2
     - 84.9
     - 186
     - 134
   * - Bias (mV)
     - 81.0 (MN12)
     - 95.2 (MN7)
     - 73.1 (MN2)
     - 80.0 (MP8)
   * - Tail drains (V)
     - 0.354
     - 0.369
     - 0.382
     - 0.337
   * - Follower current (uA)
     - 410
     - 444
     - 208
     - 200
   * - Tail current times rppd bar (V)
     - 0.527
     - 0.540
     - 0.555
     - 0.527
   * - Against tt (%)
     - +0.3
     - +2.7
     - +5.5
     - +0.3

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
     - 329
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
     - 163
     - 95
   * - MN7C
     - V_cs cascode
     - 167
     - 229
   * - MN8
     - replica follower current
     - 133
     - 225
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
     - 109
     - 205
   * - MN10
     - pair replica
     - 293
     - 178
   * - MP11
     - Vbe/R loop
     - 171
     - 226
   * - MN12
     - Vbe/R loop mirror
     - 81
     - 156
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
     - 378
     - 395
