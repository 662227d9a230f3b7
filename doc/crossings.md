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
| ss_cold_high | sparam | s21_min_db | 21.31 | at least 10 | met |
| ss_cold_high | sparam | s11_max_db | -10.78 | at most -7 | met |
| ss_cold_high | stability | k_min | 4.797 | at least 1 | met |
| ss_cold_high | trim | notch_center_ghz | 5.532 | at least 5.3 and at most 5.7 | met |
| ss_cold_high | trim | notch_depth_db | 23.76 | at least 20 | met |
| ss_cold_high | wakeup | wakeup_ns | 19 | at most 200 | met |
| ff_hot_low | sparam | s21_min_db | 17.22 | at least 10 | met |
| ff_hot_low | sparam | s11_max_db | -12.71 | at most -7 | met |
| ff_hot_low | stability | k_min | 5.394 | at least 1 | met |
| ff_hot_low | trim | notch_center_ghz | 5.487 | at least 5.3 and at most 5.7 | met |
| ff_hot_low | trim | notch_depth_db | 22.85 | at least 20 | met |
| ff_hot_low | wakeup | wakeup_ns | 15 | at most 200 | met |
| ss_cold_bcs | sparam | s21_min_db | 18.05 | at least 10 | met |
| ss_cold_bcs | sparam | s11_max_db | -12.51 | at most -7 | met |
| ss_cold_bcs | stability | k_min | 5.759 | at least 1 | met |
| ss_cold_bcs | trim | notch_center_ghz | 5.519 | at least 5.3 and at most 5.7 | met |
| ss_cold_bcs | trim | notch_depth_db | 23.05 | at least 20 | met |
| ss_cold_bcs | wakeup | wakeup_ns | 19 | at most 200 | met |
| ss_hot_bcs | sparam | s21_min_db | 16.16 | at least 10 | met |
| ss_hot_bcs | sparam | s11_max_db | -13.24 | at most -7 | met |
| ss_hot_bcs | stability | k_min | 6.472 | at least 1 | met |
| ss_hot_bcs | trim | notch_center_ghz | 5.511 | at least 5.3 and at most 5.7 | met |
| ss_hot_bcs | trim | notch_depth_db | 22.14 | at least 20 | met |
| ss_hot_bcs | wakeup | wakeup_ns | 17 | at most 200 | met |
| ff_cold_wcs | sparam | s21_min_db | 21.87 | at least 10 | met |
| ff_cold_wcs | sparam | s11_max_db | -10.44 | at most -7 | met |
| ff_cold_wcs | stability | k_min | 4.083 | at least 1 | met |
| ff_cold_wcs | trim | notch_center_ghz | 5.517 | at least 5.3 and at most 5.7 | met |
| ff_cold_wcs | trim | notch_depth_db | 24.45 | at least 20 | met |
| ff_cold_wcs | wakeup | wakeup_ns | 16 | at most 200 | met |
| ff_hot_wcs | sparam | s21_min_db | 20.28 | at least 10 | met |
| ff_hot_wcs | sparam | s11_max_db | -11.06 | at most -7 | met |
| ff_hot_wcs | stability | k_min | 4.513 | at least 1 | met |
| ff_hot_wcs | trim | notch_center_ghz | 5.517 | at least 5.3 and at most 5.7 | met |
| ff_hot_wcs | trim | notch_depth_db | 23.69 | at least 20 | met |
| ff_hot_wcs | wakeup | wakeup_ns | 16 | at most 200 | met |
| ff_cold | kick | residual_db | -142.9 | at most -40 | met |
| ff_cold | notch_block | k at trimmed code 6 | 0.9417 | | reported |
| ff_cold | stability | k_min | 3.108 | at least 1 | met |
| ff_cold | trim | notch_center_ghz | 5.488 | at least 5.3 and at most 5.7 | met |
| ff_cold | trim | notch_depth_db | 32.01 | at least 20 | met |
| ss_hot | kick | residual_db | -134.7 | at most -40 | met |
| ss_hot | notch_block | k at trimmed code 1 | 0.3423 | | reported |
| ss_hot | stability | k_min | 7.241 | at least 1 | met |
| ss_hot | trim | notch_center_ghz | 5.536 | at least 5.3 and at most 5.7 | met |
| ss_hot | trim | notch_depth_db | 21.67 | at least 20 | met |
