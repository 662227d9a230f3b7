# Crossings

This file is written by `make crossings` (baltrin/crossings.py); do not edit it by hand.

Each leaf's shortest whole-LNA bench runs once at each crossing of process, supply, temperature and passives that the locked corners leave out: sparam (input_stage, gain_stage), stability (buffer), trim (notch) and wakeup (bias), and at ff_cold and ss_hot with the coils' series resistance following aluminium's 3.53e-3 per K from a Q of 10 at 27 C, also kick and the notch block bench for the enhancement ratio k. Every run is a `signoff sim` of the configurations in benches/crossings/, with the leaves as signoff/baltrin.toml lists them (extracted where drawn). Each figure is judged against the specification's limit of its row; the locked ss_cold corner (ss, -40 C, 1.08 V) is itself a crossing, judged in CI.

| Crossing | Process, temperature, supply, passives |
|---|---|
| ss_cold_high | ss, -40 C, 1.32 V, resistors and capacitors wcs |
| ff_hot_low | ff, 85 C, 1.08 V, resistors and capacitors bcs |
| ss_cold_bcs | ss, -40 C, 1.08 V, resistors and capacitors bcs |
| ss_hot_bcs | ss, 85 C, 1.08 V, resistors and capacitors bcs |
| ff_cold_wcs | ff, -40 C, 1.32 V, resistors and capacitors wcs |
| ff_hot_wcs | ff, 85 C, 1.32 V, resistors and capacitors wcs |
| ff_cold | ff_cold with aluminium coils |
| ss_hot | ss_hot with aluminium coils |

## Figures

| Crossing | Bench | Figure | Value | Limit | Verdict |
|---|---|---|---|---|---|
| ss_cold_high | sparam | s21_min_db | 21.04 | at least 10 | met |
| ss_cold_high | sparam | s11_max_db | -10.8 | at most -7 | met |
| ss_cold_high | stability | k_min | 4.802 | at least 1 | met |
| ss_cold_high | trim | notch_center_ghz | 5.498 | at least 5.3 and at most 5.7 | met |
| ss_cold_high | trim | notch_depth_db | 23.94 | at least 20 | met |
| ss_cold_high | wakeup | wakeup_ns | 19 | at most 200 | met |
| ff_hot_low | sparam | s21_min_db | 17.35 | at least 10 | met |
| ff_hot_low | sparam | s11_max_db | -12.7 | at most -7 | met |
| ff_hot_low | stability | k_min | 5.423 | at least 1 | met |
| ff_hot_low | trim | notch_center_ghz | 5.504 | at least 5.3 and at most 5.7 | met |
| ff_hot_low | trim | notch_depth_db | 22.76 | at least 20 | met |
| ff_hot_low | wakeup | wakeup_ns | 15 | at most 200 | met |
| ss_cold_bcs | sparam | s21_min_db | 18.18 | at least 10 | met |
| ss_cold_bcs | sparam | s11_max_db | -12.5 | at most -7 | met |
| ss_cold_bcs | stability | k_min | 5.776 | at least 1 | met |
| ss_cold_bcs | trim | notch_center_ghz | 5.536 | at least 5.3 and at most 5.7 | met |
| ss_cold_bcs | trim | notch_depth_db | 23 | at least 20 | met |
| ss_cold_bcs | wakeup | wakeup_ns | 19 | at most 200 | met |
| ss_hot_bcs | sparam | s21_min_db | 16.29 | at least 10 | met |
| ss_hot_bcs | sparam | s11_max_db | -13.23 | at most -7 | met |
| ss_hot_bcs | stability | k_min | 6.498 | at least 1 | met |
| ss_hot_bcs | trim | notch_center_ghz | 5.528 | at least 5.3 and at most 5.7 | met |
| ss_hot_bcs | trim | notch_depth_db | 22.07 | at least 20 | met |
| ss_hot_bcs | wakeup | wakeup_ns | 17 | at most 200 | met |
| ff_cold_wcs | sparam | s21_min_db | 21.59 | at least 10 | met |
| ff_cold_wcs | sparam | s11_max_db | -10.45 | at most -7 | met |
| ff_cold_wcs | stability | k_min | 4.091 | at least 1 | met |
| ff_cold_wcs | trim | notch_center_ghz | 5.482 | at least 5.3 and at most 5.7 | met |
| ff_cold_wcs | trim | notch_depth_db | 24.7 | at least 20 | met |
| ff_cold_wcs | wakeup | wakeup_ns | 16 | at most 200 | met |
| ff_hot_wcs | sparam | s21_min_db | 19.97 | at least 10 | met |
| ff_hot_wcs | sparam | s11_max_db | -11.08 | at most -7 | met |
| ff_hot_wcs | stability | k_min | 4.526 | at least 1 | met |
| ff_hot_wcs | trim | notch_center_ghz | 5.481 | at least 5.3 and at most 5.7 | met |
| ff_hot_wcs | trim | notch_depth_db | 23.65 | at least 20 | met |
| ff_hot_wcs | wakeup | wakeup_ns | 16 | at most 200 | met |
| ff_cold | kick | residual_db | -143.6 | at most -40 | met |
| ff_cold | notch_block | k at trimmed code 6 | 0.9377 | | reported |
| ff_cold | stability | k_min | 3.122 | at least 1 | met |
| ff_cold | trim | notch_center_ghz | 5.505 | at least 5.3 and at most 5.7 | met |
| ff_cold | trim | notch_depth_db | 31.82 | at least 20 | met |
| ss_hot | kick | residual_db | -134.7 | at most -40 | met |
| ss_hot | notch_block | k at trimmed code 2 | 0.3553 | | reported |
| ss_hot | stability | k_min | 7.248 | at least 1 | met |
| ss_hot | trim | notch_center_ghz | 5.501 | at least 5.3 and at most 5.7 | met |
| ss_hot | trim | notch_depth_db | 21.53 | at least 20 | met |
