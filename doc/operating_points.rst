================
Operating points
================

1. Typical corner
=================

The filter is biased from the constant-gm core in ppf_bias. The currents, V_cs and the tail product below are printed by the startup bench from its operating point, and the margins by the thd bench over the last 16 periods of a full-scale quadrature tone (400 mVppd per port at 10 MHz). Both ran as ``signoff sim signoff/polyphase.toml BENCH --corner tt`` (tt, 1.2 V, 27 C) on the schematic netlists.

.. list-table::
   :header-rows: 1

   * - Quantity
     - Value
   * - Supply current
     - 2119 uA
   * - Core current (MN1)
     - 12.9 uA
   * - Follower current, each side
     - 245 uA
   * - Output tail current, each side
     - 218 uA
   * - V_cs, vdd minus the RCPF input level
     - 0.281 V
   * - RCPF common mode
     - 0.919 V
   * - Output-stage load drop
     - 0.336 V
   * - Tail current times a 2 x 20 um rppd bar
     - 0.572 V

The margin of each device above its knee is the PSP output vsat, which is abs(vds) minus vdss, taken at its smallest over the analysed periods. It is listed in the following table. The rule is at least 50 mV for every current source, tail, pair and bias device.

.. list-table::
   :header-rows: 1

   * - Group
     - Devices, in the bench's order
     - Least margin (mV)
   * - Buffer current sources
     - xbuf_i MCp, MCn; xbuf_q MCp, MCn
     - 74.1, 74.1, 76.3, 71.8
   * - Followers (not ruled)
     - xbuf_i MFp, MFn; xbuf_q MFp, MFn
     - 700, 700, 700, 701
   * - Output pairs
     - xout_i M1, M2; xout_q M1, M2
     - 111, 110, 113, 106
   * - Output tails
     - xout_i M3, M4; xout_q M3, M4
     - 241, 241, 240, 241
   * - Bias
     - MN2, MP2, MP3, MP4, MN4, MN6, MP6, MN7, MN8, MN2C, MN7C
     - 117, 376, 767, 692, 240, 627, 153, 153, 324, 280, 495

2. Corners
==========

The same two benches ran at every corner in ``signoff run signoff/polyphase.toml``. The least margin of each group, the levels and the currents are given in the following table.

.. list-table::
   :header-rows: 1

   * - Quantity
     - tt
     - slow_cold
     - slow_hot
     - fast_cold
   * - Buffer current sources (mV)
     - 71.8
     - 71.6
     - 64.9
     - 79.0
   * - Output pairs (mV)
     - 106
     - 206
     - 81.5
     - 102
   * - Output tails (mV)
     - 240
     - 102
     - 75.9
     - 392
   * - Bias (mV)
     - 117
     - 134
     - 53.8
     - 149
   * - RCPF common mode (V)
     - 0.919
     - 0.821
     - 0.767
     - 1.057
   * - Load drop (V)
     - 0.336
     - 0.288
     - 0.347
     - 0.340
   * - Follower current (uA)
     - 245
     - 146
     - 303
     - 228
   * - Tail current (uA)
     - 218
     - 170
     - 201
     - 247
   * - Tail current times rppd bar (V)
     - 0.572
     - 0.486
     - 0.590
     - 0.579

The tail product reads 15 % low at slow_cold, outside the 10 % goal of the architecture ("wakiq-polyphase architecture", section 3). It stands in the pending list, signoff/pending.

3. Crossings
============

``make crossings`` runs the ac, thd and startup benches outside CI at four crossings of process, passives, supply and temperature. The results of the last run are given in the following table. The two hot crossings miss the 50 mV headroom rule, so the corners are not closed yet, and both cases stand in the pending list.

.. list-table::
   :header-rows: 1

   * - Quantity
     - ss, 125 C, 1.08 V, best-case R and C
     - ff, 125 C, 1.08 V, best-case R and C
     - ff, -40 C, 1.32 V, worst-case R and C
     - ss, -40 C, 1.08 V, best-case R and C
   * - Image rejection, 7 to 14 MHz (dB)
     - 44.96
     - 44.96
     - 44.95
     - 44.94
   * - Passband gain (dB)
     - 0.43 to 0.91
     - -0.16 to 0.32
     - 0.71 to 1.11
     - 1.06 to 1.61
   * - THD (dBc)
     - -68.7
     - -53.4
     - -60.1
     - -59.2
   * - Start-up (us)
     - 1.57
     - 1.15
     - 0.85
     - 0.81
   * - Buffer current sources (mV)
     - 98.8
     - 56.4
     - 66.9
     - 105
   * - Output pairs (mV)
     - 108
     - -14.0
     - 84.4
     - 239
   * - Output tails (mV)
     - 23.4
     - 163
     - 414
     - 66.5
   * - Bias (mV)
     - -7.8 (MN2C), 19 (MN8)
     - 11 (MN2)
     - 142
     - 98.9
   * - Follower current (uA)
     - 403
     - 419
     - 177
     - 192
   * - Tail current times rppd bar (V)
     - 0.621
     - 0.600
     - 0.571
     - 0.503
