<!-- written by tools/accuracy_table.py from the runs of make accuracy; do not edit by hand -->

# Simulation accuracy

<!-- converter begin -->

## Converter

Six converter cycles at tt, coarse=0 (schematic, trim code 16, `make accuracy`). The reference is `method=trap reltol=1e-5`, which took 1857 s of analysis time and gave 12 edges in all on the front-end pulse and the three stage outputs.

| Options | Largest edge error (ps) | Largest interval error (ps) | Analysis time (s) | Interval within 1 ps |
|---|---|---|---|---|
| `method=gear reltol=1e-4` | 4.07 | 2.82 | 1214 | no |
| `method=gear reltol=1e-4 klu` | 4.07 | 2.97 | 1089 | no |
| `method=trap reltol=1e-4 klu` | 4.48 | 3.63 | 767 | no |
| `method=gear reltol=3e-5 klu` | 1.46 | 0.98 | 1688 | yes |
| `method=trap reltol=3e-5 klu` | 1.41 | 1.24 | 1338 | no |

<!-- converter end -->
