| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Image rejection, 7 to 14 MHz, worse output port | at least 32 | 44.85 | dB | fast_cold | 44.85 | 44.94 | met on the schematic |
| Image rejection at 10 MHz, worst mismatch sample, worse output port | at least 28 | 53.626 | dB | tt sample 12 | 53.626 | 61.261 | met on the schematic |
| Passband gain, 7 to 14 MHz, lowest of both output ports | at least -3 | -0.34 | dB | fast_hot | -0.34 | 1.33 | met on the schematic |
| Passband gain, 7 to 14 MHz, highest of both output ports | at most 3 | 1.77 | dB | fast_cold | 0.18 | 1.77 | met on the schematic |
| THD at 400 mVppd and 10 MHz, worse output port | at most -45 | -54.2 | dBc | slow_hot | -59.9 | -54.2 | met on the schematic |
| Input-referred noise density at 10 MHz, from .noise | at most 40 | 27.2 | nV/rtHz | tt | 27.2 | 27.2 | met on the schematic |
| Supply power after start-up, from a transient | at most 5.5 | 3.61 | mW | tt | 3.61 | 3.61 | met on the schematic |
| Bias start-up time after the supply ramp | at most 2 | 0.87 | us | slow_cold | 0.49 | 0.87 | met on the schematic |
| Whole circuit from power-up, image rejection at 10 MHz by transient superposition, typical corner | at least 32 | 61.9 | dB | tt | 61.9 | 61.9 | met on the schematic |
| Whole circuit from power-up, image rejection at 10 MHz by transient superposition | at least 32 | 45.3 | dB | slow_hot | 45.3 | 61.9 | met on the schematic |
| Real-number model against transistors, image rejection at 10 MHz | at most 3 | 0.06 | dB | tt | 0.01 | 0.06 | met on the schematic |
| Image rejection, 7 to 14 MHz, typical corner, extracted core | at least 40 | 44.89 | dB | tt | 44.89 | 44.89 | met on the schematic (stretch) |
| Image rejection, 7 to 14 MHz, hot slow corner | at least 35 | 44.94 | dB | slow_hot | 44.94 | 44.94 | met on the schematic (stretch) |
| Phase of out_q against out_i in the passband at 10 MHz | at least 80, at most 100 | 90 | deg | tt | 90 | 90 | met on the schematic |
| Core current in the startup bench's operating point, which the start-up time is taken against | at least 4 | 7.9 | uA | slow_cold | 7.9 | 21 | met on the schematic |
| High-pass corner of the input coupling, buffer output against the port's EMF | at most 0.5 | 0.37 | MHz | fast_hot | 0.13 | 0.37 | met on the schematic |
| Least margin above the knee of every current source, tail and pair device at full-scale signal | at least 50 | 63.3 | mV | fast_hot | 63.3 | 82.5 | met on the schematic |
| Input-referred noise at 10 MHz, single port, with margin under the specification's row | at most 30 | 27.2 | nV/rtHz | tt | 27.2 | 27.2 | met on the schematic |
| Passband gain over 7 to 14 MHz, lowest, centred for the second band | at least -0.5 | -0.34 | dB | fast_hot | -0.34 | 1.33 | met on the schematic |
| Passband gain over 7 to 14 MHz, highest, centred for the second band | at most 2 | 1.77 | dB | fast_cold | 0.18 | 1.77 | met on the schematic |
| Real-number model's passband gain at 10 MHz, lower output port | at least -3 | 0.11 | dB | fast_hot | 0.11 | 1.59 | met on the schematic |
| Real-number model's passband gain at 10 MHz, higher output port | at most 3 | 1.59 | dB | fast_cold | 0.11 | 1.59 | met on the schematic |
| Current of the Vbe/R loop's kick device against the loop current, at the operating point and the end of every start | at most 1 | 0.088 | % | fast_hot | 1e-05 | 0.088 | met on the schematic |
| Supply current with pd high, mean over the 2 us before pd falls, from the operating point with pd high | at most 1 | 0.53 | uA | tt | 0.53 | 0.53 | met on the schematic |
| Wake-up from pd falling until the core current and both outputs' common mode stay within 2 % of their running values | at most 2 | 0.82 | us | slow_cold | 0.41 | 0.82 | met on the schematic |
