# wakiq-polyphase

wakiq-polyphase is a quadrature image-reject filter IP for a low-IF receiver on IHP SG13G2. The I and Q mixer outputs enter two differential ports, are AC coupled on chip and buffered by PMOS source followers, and drive a passive three-stage RC polyphase filter (RCPF) in rppd and cap_cmim. Each differential output of the RCPF is amplified by a degenerated NMOS pair with rppd loads. A constant-gm bias with its own start-up feeds the followers, the output-stage tails and the followers' gate bias. The IP runs from one 1.2 V rail (1.08 to 1.32 V) from -40 to 125 C and serves the 7 to 14 MHz band.

```
          vdd ──────────────┬───────────────────┬───────────────────┐
                  ppf_bias (constant-gm core, start-up, replica)      │
                      pbias │ vg_buf        ntail │                   │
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

All figures below come from `signoff run signoff/polyphase.toml` (run by `make test`) on the schematic netlists of the four leaf cells, with the kit's wire loads. No layout is drawn yet, so no figure is from an extracted layout. The corners are tt (1.2 V, 27 C), slow_cold (ss, worst-case R and C, 1.08 V, -40 C), slow_hot (the same at 125 C) and fast_cold (ff, best-case R and C, 1.32 V, -40 C).

| Row | Limit | tt | slow_cold | slow_hot | fast_cold | Bench |
|---|---|---|---|---|---|---|
| Image rejection, 7 to 14 MHz | at least 32 dB | 44.96 | 44.95 | 44.97 | 44.94 | ac |
| Image rejection at 10 MHz, worst of 30 mismatch samples | at least 28 dB | 59.47 | | | | ac |
| Passband gain, 7 to 14 MHz, lowest | at least -3 dB | 0.49 | 0.99 | 0.28 | 0.75 | ac |
| Passband gain, 7 to 14 MHz, highest | at most 3 dB | 0.94 | 1.42 | 0.65 | 1.27 | ac |
| THD at 400 mVppd, 10 MHz | at most -45 dBc | -62.6 | -56.1 | -59.3 | -65.8 | thd |
| Input-referred noise at 10 MHz (.noise, single port) | at most 40 nV/rtHz | 34.4 | | | | noise |
| Supply power | at most 5.5 mW | 2.54 | | | | startup |
| Bias start-up | at most 2 us | 0.73 | 0.84 | 1.27 | 0.53 | startup |
| Image rejection of a 10 MHz tone from power-up | at least 32 dB | 66.0 | 46.1 | 45.5 | 46.0 | function |
| Model against transistors at 10 MHz | at most 3 dB | not built | | | | model |
| Least margin above the knee at full scale (own row) | at least 50 mV | 71.8 | 71.6 | 53.8 | 79.0 | thd |
| Phase of out_q against out_i (own row) | 80 to 100 deg | 90 | 90 | 90 | 90 | ac |
| Input high-pass corner (own row) | at most 0.5 MHz | 0.19 | 0.12 | 0.18 | 0.24 | ac |
| Core current at the operating point (own row) | at least 4 uA | 12.9 | 8.0 | 16.3 | 11.6 | startup |

Rows marked own are the project's checks of its own design rules, beside the specification's rows. The stretch rows read 44.96 dB over the band at typical (at least 40 dB, on the schematic core, not yet extracted) and 44.97 dB at slow_hot (at least 35 dB). The noise bench also prints the coherent referral to the passband gain, 17.2 nV/rtHz at typical. Both planted faults are caught: the start-up device left open fails the start-up row, and the Q buffer's outputs exchanged at the RCPF fail the band image-rejection row.

## 3. Budgets at typical

The typical figures are compared below with the budgets of the architecture ("wakiq-polyphase architecture", section 5), from the same run.

| Quantity | Budget | Measured | Note |
|---|---|---|---|
| Supply current | 2.0 mA | 2.12 mA | The bias draws more than planned, because the replica follower runs at a quarter of the follower's current and V_cs comes from 100 uA through 2.7 kohm, both to settle vg_buf within the start-up limit. |
| Follower current | 250 uA | 245 uA | |
| Buffer gain, 7 to 14 MHz | -1.5 to -0.3 dB | -1.16 to -1.50 dB | The follower reaches gm/I of about 22 at 250 uA against the RCPF's input of about 1.3 kohm at 14 MHz. It reads -1.69 dB at 14 MHz at slow_cold. The RCPF, with R rising from 2.5 to 5 kohm, keeps the whole passband above 0 dB. |
| Input high-pass corner, 3 dB under the buffer's peak | at most 0.5 MHz | 0.19 MHz (0.12 to 0.24 MHz over corners) | |
| Output-stage tail, each side | 200 uA | 218 uA | The tails run at L = 0.5 um, and their drains sit higher than the bias diode's. |
| Noise at 10 MHz | about 30 nV/rtHz | 34.4 nV/rtHz | The output stage's Rs, tails and loads dominate, because gm Rs must stay at least 3 at the hot corners. |
| Passband gain | 0 dB, spread within 1.5 dB | 0.28 to 1.42 dB over corners | |
| THD | -45 dBc | -56.1 dBc worst (slow_cold) | |
| RCPF common mode | vdd - 0.25 V | vdd - 0.28 V | V_cs is raised to keep the buffers' current sources 50 mV above their knee at slow_hot. |
| Output-stage load drop | about 0.3 V | 0.34 V | |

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
