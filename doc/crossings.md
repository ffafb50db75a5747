# Crossings of the ring, fine DAC and bias

The shortest bench of each of these blocks at the specification's crossings, run once outside CI:
`SIB_CROSSINGS=<names> SIB_JOBS=1 python3 benches/crossings.py ring_band finedac bias`
(tree of commit 3e14feb; `benches/crossings.py` writes the corner header by hand).
Crossings: slow and cold (ss models, 0 °C, 0.665 V); fast and hot at 0.665 V (ff models,
105 °C); resistors and capacitors against the transistors (ss at 105 °C and 0.665 V with
cap_scale = res_scale = 0.8; ff at 0 °C and 0.735 V with 1.2). Nominal corners for comparison
come from the blocks bench at be5a310. The ring's never-on mirror branches, the wide-input
output buffers, the 10-fin pulse line and the wide-window divider came later (merged in commit
38b4fbd); the crossings have not been run again with them, except the fine DAC at ff with R and C
at 1.2 (below).

## Ring (benches/ring_band.cir: bias, DAC, ring and the phases' loads)

| corner | fmin GHz (≤ 3.10) | fmax GHz (≥ 4.99) | largest step % (≤ 9) | DAC span min % | overlap % (≥ 10) | systematic spacing ps | core power mW near 4 GHz |
|---|---|---|---|---|---|---|---|
| tt | 2.515 | 6.058 | 6.70 | 17.76 | 64.8 | 0.89 | 2.40 |
| ss | 2.521 | 5.649 | 6.24 | 16.28 | 66.6 | 0.82 | 1.62 |
| ff | 2.430 | 6.151 | 7.15 | 17.99 | 62.7 | 0.91 | 3.03 |
| ss cold | 2.347 | 5.597 | 6.47 | 18.44 | 67.0 | 0.90 | 1.72 |
| ff hot, 0.665 V | 2.608 | 6.164 | 6.85 | 16.77 | 64.4 | 0.80 | 2.92 |
| ss, R and C 0.8 | 2.704 | 5.883 | 6.20 | 14.40 | 64.2 | 0.80 | |
| ff, R and C 1.2 | 2.225 | 5.803 | 7.19 | 20.27 | 65.2 | 0.88 | 2.27 |

Every crossing covers 3.25-4.75 GHz with the 5% margin. The systematic spacing here is at the
band end nearest 4.75 GHz (d = 0 or 1023), the blocks bench's at the interpolated code.

## Bias (benches/bias.cir: en through 1 kΩ, the DAC at d = 512 feeding the running ring)

| corner | Iref µA | settle ns (1%) | ring current settle ns | ring current mA | ring GHz (band 8) |
|---|---|---|---|---|---|
| tt | 20.23 | 54.1 | 57.0 | 2.321 | 3.939 |
| ss | 17.63 | 60.0 | 65.0 | 1.995 | 3.853 |
| ff | 23.91 | 46.3 | 49.0 | 2.800 | 3.874 |
| ss cold | 15.45 | 62.5 | 67.1 | 1.757 | 3.653 |
| ff hot, 0.665 V | 25.70 | 48.0 | 51.0 | 2.931 | 4.090 |
| ss, R and C 0.8 | 17.67 | 55.4 | 59.0 | 2.158 | 4.079 |
| ff, R and C 1.2 | 23.86 | 52.7 | 55.1 | 2.525 | 3.588 |

All settle within the 200 ns limit. The bias current itself spreads 15.5 to 25.7 µA; the ring's
frequency at a code does not follow it because its capacitance is gate capacitance (doc/design.md).

## Fine DAC (benches/finedac.cir)

| corner | LSB % of current (mid) | worst DNL LSB | compliance 0.35-0.50 V, d=512 % | carry glitch fC | carry step LSB (transient) |
|---|---|---|---|---|---|
| tt | 0.0269 | 0.26 | 2.50 | −4.8 | 0.68 |
| ss cold | 0.0267 | 0.32 | 3.26 | −4.6 | 0.30 |
| ff hot, 0.665 V | 0.0278 | 0.19 | 6.31 | −4.5 | 0.32 |
| ss, R and C 0.8 | 0.0255 | 0.27 | 6.82 | −3.1 | −1.14 |
| ff, R and C 1.2 | 0.0293 | 0.23 | 2.14 | −3.6 | 0.70 |

At ss with R and C at 0.8 the carry's transient step read −1.14 LSB while the static sweep at
the same crossing gives every step ≥ 0.73 LSB; the transient's levels still move 0.5 LSB 4 ns
after the carry, so the step is not resolved by this bench (its levels are 12-period means
from a run started at the operating point). Open. At ff with R and C at 1.2 the static sweep first did not find its first point at 0.35 V ("trouble with node vdd"): the start guesses of the self-biased loops were fixed voltages set for 0.7 V. With the guesses written against vdd the sweep solves there (`SIB_CROSSINGS=ff_rc12 SIB_JOBS=1 python3 benches/crossings.py finedac`, commit c1a24d4), and
the nominal ss and ff runs of `python3 benches/ngrun.py finedac` still solve (worst DNL 0.27 and
0.23 LSB, smallest step 0.73 and 0.77 LSB, same commit).
