# wakiq-polyphase

wakiq-polyphase is a quadrature image-reject filter IP for a low-IF receiver on IHP SG13G2. The I and Q mixer outputs enter two differential ports, are AC coupled on chip and buffered by PMOS source followers, and drive a passive three-stage RC polyphase filter (RCPF) in rppd and cap_cmim. Each differential output of the RCPF is amplified by a degenerated NMOS pair with rppd loads. A constant-gm bias with its own start-up feeds the followers, the output-stage tails and the gate bias of the followers and of the output pairs. The IP runs from one 1.2 V rail (1.08 to 1.32 V) from -40 to 125 C and serves the 7 to 14 MHz band.

```
          vdd ──────────────┬───────────────────┬───────────────────┐
                  ppf_bias (constant-gm core, start-up, replica)      │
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
| `make results` | Main job. Sets up the Python environment, netlists the leaf cells, draws the RCPF core and runs every testbench on the whole filter at the typical corner, with the core extracted, printing each figure against its limit. |
| `make test` | Tests. The same set-up, then the measurement code's pytest cases, then `signoff run` on every configuration in `signoff/`, then the pending list `signoff/pending`. CI runs this through `.ci/run`. |

The project needs ngspice 45, xschem, Magic 8.3, GNU make, Python 3, the IHP SG13G2 kit under `$PDK_ROOT` (default `/opt/pdk`), and `signoff`, the sign-off command of this workplace. The set-up makes a virtual environment in `build/venv` (installing Debian's python3-venv where it is missing) and installs numpy, pytest and the klayout module into it. Every Python step runs from there. Only `SIGNOFF PASS`, the last line of `signoff run`, is signed off. `SIGNOFF OPEN` means that every failing item stands in `signoff/pending` with its reason, so the IP is not signed off yet. `make crossings` runs the corner crossings outside CI, and `make layout-plot` redraws the layout picture `doc/ppf_rcpf_layout.png` from the built GDS.

## 2. Results

The figures below come from `signoff sim signoff/polyphase.toml BENCH --corner CORNER`, one bench at one corner, on the schematic netlists of the four leaf cells, with the kit's wire loads. No layout is drawn yet, so no figure is from an extracted layout. The corners are tt (1.2 V, 27 C), slow_cold (ss, worst-case R and C, 1.08 V, -40 C), slow_hot (the same at 125 C), fast_cold (ff, best-case R and C, 1.32 V, -40 C) and fast_hot (ff, best-case R and C, 1.08 V, 125 C).

| Row | Limit | tt | slow_cold | slow_hot | fast_cold | fast_hot | Bench |
|---|---|---|---|---|---|---|---|
| Image rejection, 7 to 14 MHz | at least 32 dB | 44.96 | 44.95 | 44.97 | 44.94 | 44.96 | ac |
| Image rejection at 10 MHz, worst of 30 mismatch samples | at least 28 dB | 56.91 | | | | | ac |
| Passband gain, 7 to 14 MHz, lowest | at least -3 dB | -0.17 | 0.15 | -0.73 | 0.29 | -0.99 | ac |
| Passband gain, 7 to 14 MHz, highest | at most 3 dB | 0.23 | 0.54 | -0.42 | 0.74 | -0.60 | ac |
| THD at 400 mVppd, 10 MHz | at most -45 dBc | -60.8 | -65.6 | -59.6 | -64.0 | -60.3 | thd |
| Input-referred noise at 10 MHz (.noise, single port) | at most 40 nV/rtHz | 34.3 | | | | | noise |
| Supply power | at most 5.5 mW | 2.62 | | | | | startup |
| Bias start-up | at most 2 us | 0.40 | 0.77 | 0.71 | 0.41 | 0.61 | startup |
| Image rejection of a 10 MHz tone from power-up | at least 32 dB | 66.2 | 46.1 | 45.5 | 46.0 | 46.9 | function |
| Model against transistors at 10 MHz | at most 3 dB | not built | | | | | model |
| Least margin above the knee at full scale (own row) | at least 50 mV | 80.7 | 56.8 | 52.6 | 82.5 | 71.9 | thd |
| Phase of out_q against out_i (own row) | 80 to 100 deg | 90 | 90 | 90 | 90 | 90 | ac |
| Input high-pass corner (own row) | at most 0.5 MHz | 0.19 | 0.12 | 0.18 | 0.25 | 0.35 | ac |
| Core current at the operating point (own row) | at least 4 uA | 12.5 | 7.9 | 15.8 | 11.2 | 21.1 | startup |

Rows marked own are the project's checks of its own design rules, beside the specification's rows. The stretch rows read 44.96 dB over the band at typical (at least 40 dB, on the schematic core, not yet extracted) and 44.97 dB at slow_hot (at least 35 dB). The noise bench also prints the coherent referral to the passband gain, 17.2 nV/rtHz at typical. The corner crossings of `make crossings` are given in "Operating points", section 3.

## 3. Budgets at typical

The typical figures are compared below with the budgets of the architecture ("wakiq-polyphase architecture", section 5), from the same runs.

| Quantity | Budget | Measured | Note |
|---|---|---|---|
| Supply current | 2.0 mA | 2.19 mA | The bias draws more than planned, because the replica follower runs at a quarter of the follower's current, V_cs comes from 150 uA through 1.9 kohm, the Vbe/R loop draws about 70 uA and the pair replica about 50 uA. |
| Follower current | 250 uA | 267 uA | |
| Buffer gain, 7 to 14 MHz | -1.5 to -0.3 dB | -1.11 to -1.44 dB | The follower reaches gm/I of about 22 at 250 uA against the RCPF's input of about 1.3 kohm at 14 MHz. It reads -1.62 dB at 14 MHz at slow_cold. |
| Input high-pass corner, 3 dB under the buffer's peak | at most 0.5 MHz | 0.19 MHz (0.12 to 0.35 MHz over corners) | |
| Output-stage tail, each side | 200 uA | 201 uA | The tail current times rppd stays within -3.2 and +6.4 % of typical over the corners and crossings. |
| Noise at 10 MHz | about 30 nV/rtHz | 34.3 nV/rtHz | The output stage's Rs, tails and loads dominate, because gm Rs must stay at least 3 at the hot corners. |
| Passband gain | 0 dB, spread within 1.5 dB | -0.99 to 0.74 dB over corners | The pair's gate coupling costs 0.35 to 0.44 dB. |
| THD | -45 dBc | -59.6 dBc worst (slow_hot) | |
| RCPF common mode | vdd - 0.25 V | vdd - 0.29 V | V_cs rises with the followers' current, 0.257 V at slow_cold to 0.341 V at fast_hot. |
| Output-stage load drop | about 0.3 V | 0.31 V | |
| Tail drains over vss | about 0.3 V | 0.36 V (0.34 to 0.39 V over corners) | Set by the pair replica, apart from the RCPF common mode. |

## 4. Contents

| Folder | Contents |
|---|---|
| `cells/` | Leaf cells as xschem schematics: ppf_bias, ppf_buffer, ppf_rcpf, ppf_outstage |
| `spice/` | Top level ppf_top, hand-written SPICE |
| `benches/` | ngspice testbenches ac, noise, thd, startup and function, and their shared fixture, and rcpf for the drawn core alone |
| `measure/` | Measurement code run after each bench (superposition, noise referral, THD, headroom, start-up, function) |
| `layout/` | Magic Tcl script that draws the RCPF core, and the EXTBlock step for its GDS |
| `signoff/` | Sign-off configurations of the whole filter (polyphase.toml) and of the drawn core (ppf_rcpf.toml), the locked limits and the pending list |
| `sweeps/` | Configurations run outside CI (the corner crossings) |
| `tests/` | pytest cases, own inputs in `tests/cases/`, planted faults in `tests/faults/` |
| `doc/` | Design review, design notes, operating points, and the layout picture with the script that makes it |
