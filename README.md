# wakiq-polyphase

wakiq-polyphase is a quadrature image-reject filter IP for a low-IF receiver on IHP SG13G2. The I and Q mixer outputs enter two differential ports, are AC coupled on chip and buffered by PMOS super source followers, and drive a passive three-stage RC polyphase filter (RCPF) in rppd and cap_cmim. Each differential output of the RCPF is amplified by a degenerated NMOS pair with rppd loads. A constant-gm bias with its own start-up feeds the buffers, the output-stage tails and the gate bias of the followers and of the output pairs. The input pd (at vdd) powers the IP down. The IP runs from one 1.2 V rail (1.08 to 1.32 V) from -40 to 125 C and serves the 7 to 14 MHz band.

```
          vdd ──────────────┬───────────────────┬───────────────────┐
          pd ──── ppf_bias (constant-gm core, start-up, replica)      │
                      pbias │vg_buf ntail,vg_pair │                   │
 in_i_p/n ─┤├─ ppf_buffer ──┼─ ph0,ph180 ┐        │                   │
 in_q_p/n ─┤├─ ppf_buffer ──┼─ ph90,ph270┴─ ppf_rcpf ─ o0,o180 ─ ppf_outstage ─ out_i_p/n
                            │              (3 stages)  o90,o270 ─ ppf_outstage ─ out_q_p/n
          vss ──────────────┴───────────────────────────────────────────────────┘
```

The wanted sequence is the one in which in_q leads in_i by 90 degrees. In the passband out_q leads out_i by 90 degrees.

## 1. Use

Two commands do all the set-up on a fresh machine of this kind and run the work.

| Command | What it does |
|---|---|
| `make results` | Main job. Sets up the Python environment, netlists the leaf cells, draws the RCPF core and runs every testbench on the whole filter at the typical corner, with the core extracted, printing each figure against its limit, and ends with a table of every row at tt (`doc/results_table.py`). |
| `make test` | Tests. The same set-up, then the measurement code's pytest cases, then `signoff run` on every configuration in `signoff/`, then the pending list `signoff/pending`. CI runs this through `.ci/run`. |

The project needs ngspice 45, xschem, Magic 8.3, GNU make, Python 3, the IHP SG13G2 kit under `$PDK_ROOT` (default `/opt/pdk`), and `signoff`, the sign-off command of this workplace. The model needs Verilator 5 and Icarus Verilog 13, which the machine image carries. The set-up makes a virtual environment in `build/venv` (installing Debian's python3-venv where it is missing) and installs numpy, scipy, matplotlib, pytest and the klayout module into it. Every Python step runs from there. Only `SIGNOFF PASS`, the last line of `signoff run`, is signed off. `SIGNOFF OPEN` means that every failing item stands in `signoff/pending` with its reason, so the IP is not signed off yet. The datasheet is `doc/datasheet.rst`. `make datasheet` regenerates its tables and plots from the last sign-off run in `build/signoff/polyphase/spec`, and never starts signoff itself. `make readme-table` writes the first results table of section 2 from the same run in the same way. `make rcpf-mismatch` (300 mismatch samples of the RCPF schematic alone) and `make unit-mismatch` (200 seeded units of each stage's rppd and cap_cmim) make the datasheet's mismatch comparisons outside CI. `make mismatch-split` runs 200 mismatch samples of the whole filter with the mismatch on in one block at a time and prints each block's image rejection ("Operating points", section 6). `make crossings` runs the corner crossings outside CI, and `make layout-plot` redraws the layout picture `doc/ppf_rcpf_layout.png` from the built GDS.

## 2. Results

All figures below come from one run of `signoff run signoff/polyphase.toml` (as `make test` runs it) on the circuit of this release. In that run the RCPF core is its drawn layout, extracted with capacitance by signoff, and the bias, buffers and output stages are their schematic netlists with the kit's wire loads. signoff labels such a mixed run "on the schematic". The corners are tt (1.2 V, 27 C), slow_cold (ss, worst-case R and C, 1.08 V, -40 C), slow_hot (the same at 125 C), fast_cold (ff, best-case R and C, 1.32 V, -40 C) and fast_hot (ff, best-case R and C, 1.08 V, 125 C). Every bench but powerdown holds pd at vss. `make readme-table` writes the following table from that run with `doc/results_table.py`.

<!-- results table: make readme-table writes it from the sign-off run -->
| Row | Limit | tt | slow_cold | slow_hot | fast_cold | fast_hot | Bench |
|---|---|---|---|---|---|---|---|
| Image rejection, 7 to 14 MHz | at least 32 dB | 44.89 | 44.91 | 44.94 | 44.85 | 44.92 | ac |
| Image rejection at 10 MHz, worst of 30 mismatch samples | at least 28 dB | 53.63 | | | | | ac |
| Passband gain, 7 to 14 MHz, lowest | at least -3 dB | 0.83 | 1.33 | 0.24 | 1.19 | -0.34 | ac |
| Passband gain, 7 to 14 MHz, highest | at most 3 dB | 1.31 | 1.76 | 0.62 | 1.77 | 0.18 | ac |
| THD at 400 mVppd, 10 MHz | at most -45 dBc | -54.7 | -59.9 | -54.2 | -57.7 | -56.2 | thd |
| Input-referred noise at 10 MHz (.noise, single port) | at most 40 nV/rtHz | 27.2 | | | | | noise |
| Supply power | at most 5.5 mW | 3.61 | | | | | startup |
| Bias start-up | at most 2 us | 0.55 | 0.87 | 0.70 | 0.49 | 0.69 | startup |
| Image rejection of a 10 MHz tone from power-up | at least 32 dB | 61.9 | 45.8 | 45.3 | 46.2 | 47.2 | function |
| Model against transistors, image rejection at 10 MHz | at most 3 dB | 0.06 | 0.02 | 0.02 | 0.01 | 0.01 | model |
| Noise at 10 MHz with margin for the second band (own row) | at most 30 nV/rtHz | 27.2 | | | | | noise |
| Passband gain centred for the second band (own rows) | -0.5 to 2.0 dB | 0.83 to 1.31 | 1.33 to 1.76 | 0.24 to 0.62 | 1.19 to 1.77 | -0.34 to 0.18 | ac |
| Model's passband gain at 10 MHz (own rows) | -3 to 3 dB | 1.15 | 1.53 | 0.49 | 1.59 | 0.11 | model |
| Least margin above the knee at full scale (own row) | at least 50 mV | 73.1 | 66.4 | 66.6 | 82.5 | 63.3 | thd |
| Phase of out_q against out_i (own row) | 80 to 100 deg | 90 | 90 | 90 | 90 | 90 | ac |
| Input high-pass corner (own row) | at most 0.5 MHz | 0.20 | 0.13 | 0.19 | 0.26 | 0.37 | ac |
| Core current at the operating point (own row) | at least 4 uA | 12.5 | 7.9 | 15.8 | 11.2 | 21.0 | startup |
| Vbe/R kick current against the loop's (own row) | at most 1 % | 0.0015 | 0.00001 | 0.018 | 0.0002 | 0.088 | startup |
| Supply current with pd high (own row, judged at tt) | at most 1 uA | 0.53 | 0.05 | 6.5 | 0.10 | 42.4 | powerdown |
| Wake-up after pd falls (own row) | at most 2 us | 0.69 | 0.82 | 0.74 | 0.47 | 0.41 | powerdown |
<!-- end of results table -->

Rows marked own are the project's checks of its own design rules, beside the specification's rows. The stretch rows read 44.89 dB over the band at typical (at least 40 dB) and 44.94 dB at slow_hot (at least 35 dB), both on the extracted core. The noise bench also prints the coherent referral to the passband gain, 13.6 nV/rtHz at typical, and each block's share at 10 MHz: output stage 17.4, RCPF 19.9 and each buffer 4.5 nV/rtHz ("Operating points", section 4, gives them by device). In power-down the supply current is the devices' leakage, so it rises to 6.5 uA at slow_hot and 42.4 uA at fast_hot. Those corners are printed and not judged.

All five planted faults are caught. The start-up device left open fails the start-up row at tt, slow_cold and fast_cold. At the hot corners the core starts from leakage within the row, so the fault shows only at the other three corners. The Q buffer's outputs exchanged at the RCPF fail the band image-rejection row at every corner, and the layout fault fails LVS. The output stage's loads drawn 9.95 um long in place of 5.95 um fail the passband gain row on transistors (5.01 dB at slow_cold, four corners outside) and, entered a second time, the model's own gain row (4.76 dB at slow_cold). The start-up sense left without its series switch draws 2.16 uA in power-down at tt and fails that row.

The real-number model (`model/`) is fitted at each corner from block runs that its bench makes in the same sign-off run. The extracted core's capacitances are read from its netlist, each stage's R is fitted to the core block's six image notches (within 0.009 % at every corner), and the buffers and output stages come from their own AC runs. At tt the model rejects the image at 10 MHz by 61.97 dB against 62.03 dB on transistors, and Verilator and Icarus give the same phasors. Its two records of 6 us (one a port) take 0.012 s in Verilator and 1.8 s in Icarus with the simulator's start, against 19.6 s of analysis time for an ngspice transient of the whole circuit over one such record (model bench at tt). The model is described in the datasheet (`doc/datasheet.rst`, section 8).

The corner crossings of `make crossings`, run once on this circuit, are given in "Operating points", section 3. Every row holds there, the passband gain reads -0.34 to 1.99 dB, and every device keeps at least 63.3 mV above its knee.

The drawn core alone is judged by `signoff run signoff/ppf_rcpf.toml`, whose figures are given in the following table. It passes DRC with no error and matches its schematic in LVS. Its bench drives the four phases through 20 ohm, the buffers' output resistance at 10 MHz, and loads each output with 327 fF, the output stage's input capacitance at 10 MHz (model bench, tt).

| Row | Limit | tt | slow_hot | fast_cold |
|---|---|---|---|---|
| Image rejection of the extracted core alone, 7 to 14 MHz | at least 32 dB | 44.89 | 44.94 | 44.85 |
| Area with dummies and wiring (own row) | at most 100,000 um2 | 94,113 | | |

At 10 MHz the whole filter rejects the image by 62.0 dB at typical with the core extracted. The extracted phase-to-phase capacitances of each stage agree within 0.21 %, which is the wiring asymmetry that the architecture budgets ("wakiq-polyphase architecture", section 4.2). The layout is shown in `doc/ppf_rcpf_layout.png`, made by `make layout-plot`.

The buffer, the output stage and the bias are each judged alone by a configuration of their own (`signoff/ppf_buffer.toml`, `signoff/ppf_outstage.toml` and `signoff/ppf_bias.toml`), on their schematics until they are drawn, so each row stands in `signoff/pending` as met on the schematic and each run ends in SIGNOFF OPEN. The buffer drives an rppd in series with a cap_cmim, equal to the extracted core's input impedance in the passband sequence at 10 MHz (1019 - j933 ohm at typical), from 400 mVppd through 200 ohm, and takes its bias from copies of the bias cell's branches. Its loop-gain bench opens the super source follower's loop at the follower's drain by double injection. The output stage is driven at the core's full-scale output, 376 mVppd at o0 - o180 in the thd bench at typical, through the core's output impedance (3099 - j2906 ohm, an rppd across a cap_cmim), into 0.5 pF per side, and is biased by the bias cell's netlist. The bias carries the buffers' and output stages' own netlists through the startup bench's three starts. The figures of `signoff run` on each configuration are given in the following table.

| Row | Limit | tt | slow_cold | slow_hot | fast_cold | fast_hot | Bench |
|---|---|---|---|---|---|---|---|
| THD of the buffer alone, worse single-ended output | at most -45 dBc | -68.5 | -63.1 | -59.8 | -65.6 | -61.6 | buffer |
| Phase margin of the buffer's loop (own row) | at least 60 deg | 89.8 | 93.6 | 91.5 | 87.6 | 89.5 | buffer_loop |
| THD of the output stage alone | at most -45 dBc | -54.7 | -60.0 | -54.1 | -57.6 | -56.0 | outstage |
| Start-up of the bias alone, worst of three starts | at most 2 us | 0.53 | 0.87 | 0.69 | 0.49 | 0.69 | bias |

## 3. Budgets at typical

The typical figures are compared below with the budgets of the architecture ("wakiq-polyphase architecture", section 5), from the same run.

| Quantity | Budget | Measured | Note |
|---|---|---|---|
| Supply current | 2.0 mA | 3.01 mA | The output stages carry 400 uA a tail for noise, and the pair replica 100 uA so that vg_pair holds the 8 pF gate couplings at start-up. |
| Buffer current, each side | 250 uA | 253 uA | 248 uA in the current source, about 190 uA of it held in the follower by its sink. |
| Buffer gain, 7 to 14 MHz | -1.5 to -0.3 dB | -0.36 to -0.51 dB over the corners | The super source follower's output resistance is about 20 ohm against the RCPF's input of about 1.3 kohm. |
| Input high-pass corner, 3 dB under the buffer's peak | at most 0.5 MHz | 0.20 MHz (0.13 to 0.37 MHz over corners) | |
| Output-stage tail, each side | 200 uA | 401 uA | Raised for noise ("Design notes", note 3.6). The tail current times rppd follows the ntail blend. |
| Noise at 10 MHz | about 30 nV/rtHz | 27.2 nV/rtHz | RCPF 19.9, output stage 17.4 and each buffer 4.5 nV/rtHz. |
| Passband gain | 0 dB, spread within 1.5 dB | -0.34 to 1.77 dB over corners | The spread is 2.1 dB, of which about 0.5 dB is the fall from 7 to 14 MHz at each corner and the rest the pair's gm/I from -40 to 125 C. It is centred in -0.5 to +2.0 dB for the second band. |
| THD | -45 dBc | -54.2 dBc worst (slow_hot) | |
| RCPF common mode | vdd - 0.25 V | vdd - 0.29 V | |
| Output-stage load drop | about 0.3 V | 0.32 V | |
| Area of the drawn core | at most 0.1 mm2 | 0.094 mm2 | 436.7 by 215.5 um |

## 4. Contents

| Folder | Contents |
|---|---|
| `cells/` | Leaf cells as xschem schematics: ppf_bias, ppf_buffer, ppf_rcpf, ppf_outstage |
| `spice/` | Top level ppf_top, hand-written SPICE |
| `benches/` | ngspice testbenches ac, noise, thd, startup, function and powerdown, and their shared fixture, rcpf for the drawn core alone, buffer, buffer_loop, outstage and bias for the other leaves alone, and the decks of the model bench (model_*.sp) |
| `model/` | Real-number SystemVerilog model (buffers, RCPF node equations, output stages), its testbench, and the runner for Verilator and Icarus |
| `measure/` | Measurement code run after each bench (superposition, noise referral and contributors, THD, headroom, start-up, power-down, function, loop gain), the model bench and its fit, the buffer's loop bench, and the nodal Monte Carlo of the RCPF |
| `layout/` | Magic Tcl script that draws the RCPF core, and the EXTBlock step for its GDS |
| `signoff/` | Sign-off configurations of the whole filter (polyphase.toml), of the drawn core (ppf_rcpf.toml) and of each other leaf alone (ppf_buffer.toml, ppf_outstage.toml, ppf_bias.toml), the locked limits and the pending list |
| `sweeps/` | Configurations run outside CI (the corner crossings, the mismatch run of the RCPF alone) |
| `tests/` | pytest cases, own inputs in `tests/cases/`, planted faults in `tests/faults/` |
| `doc/` | Datasheet with its generated tables and plots and the scripts that make them, design review, design notes, operating points, and the layout picture with its script |
