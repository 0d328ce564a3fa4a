Made by `.venv/bin/coasize sweep sweeps/default.toml -j 7` at commit de1c280, from the sections Dense set and Fast set of runs/default/sets.md as the sweep wrote them.

## Dense set

Order: least drawn area, then least WPU, then least WPD + WPG, then the subcircuit name. The slides sort HD cells by min(WPD + WPG) at min(WPU). Their sum of widths stands for the area, which the generator draws here, so the drawn area comes first and the slides' criterion breaks its ties. The generator often draws two flavour mixes of one sizing at the same area, and then the name puts lvt before svt.

The slides give a weighted criterion for the hardened (RH) set alone and none for HD or HP, so none is applied to this set.

67 candidates meet every nominal row. The first 5 that no row has failed, of 5 wanted:

| Rank | Subcircuit | WPU | WPG | WPD | L | Pull-down | Access | CR | PR | Area (um2) | Status |
|---|---|---|---|---|---|---|---|---|---|---|---|
| 1 | cell_420_465_650_150_lvt_lvt | 0.42 | 0.465 | 0.65 | 0.15 | lvt | lvt | 1.4 | 0.9 | 6.0516 | passed |
| 2 | cell_420_465_745_150_lvt_lvt | 0.42 | 0.465 | 0.745 | 0.15 | lvt | lvt | 1.6 | 0.9 | 6.2853 | passed |
| 3 | cell_420_560_785_150_lvt_lvt | 0.42 | 0.56 | 0.785 | 0.15 | lvt | lvt | 1.4 | 0.75 | 6.3837 | passed |
| 4 | cell_420_465_835_150_lvt_lvt | 0.42 | 0.465 | 0.835 | 0.15 | lvt | lvt | 1.8 | 0.9 | 6.5067 | passed |
| 5 | cell_500_555_775_150_lvt_lvt | 0.5 | 0.555 | 0.775 | 0.15 | lvt | lvt | 1.4 | 0.9 | 6.5559 | passed |

| Rank | Row | Worst | Condition | Sample | Limit | Margin | Spread | Status |
|---|---|---|---|---|---|---|---|---|
| 1 | read_snm | 0.1889 V | sf, 125 C |  | min 0.12 V | +0.06893 V |  | passed |
| 1 | read_snm_mismatch over 40 samples | 0.1627 V | sf, 125 C | 37 | min 0.12 V | +0.04266 V | 0.009766 V | passed |
| 1 | write_margin | 0.691 V | fs, 125 C |  | min 0.25 V | +0.441 V |  | passed |
| 1 | read_current | 116.1 uA | ss, 125 C |  | min 15 uA | +101.1 uA |  | passed |
| 1 | drv without mismatch | 0.36 V | fs, 125 C |  | max 0.45 V | +0.09 V |  | passed |
| 1 | drv over 40 samples | 0.418 V | fs, 125 C | 24 | max 0.45 V | +0.032 V | 0.01853 V | passed |
| 1 | cell_area | 6.052 um2 | drawn |  | max 8 um2 | +1.948 um2 |  | passed |
| 1 | pattern |  | sign-off only |  | max 0 |  |  | not screened |
| 1 | read_snm_3sigma over 40 samples | 0.1497 V | sf, 125 C | statistic | min 0.12 V | +0.02975 V | 0.003659 V | passed |
| 1 | write_margin_mismatch over 40 samples | 0.657 V | fs, 125 C | 21 | min 0.25 V | +0.407 V | 0.01932 V | passed |
| 1 | read_current_mismatch over 40 samples | 110.8 uA | ss, 125 C | 34 | min 15 uA | +95.79 uA | 2.811 uA | passed |
| 1 | drv_3sigma over 40 samples | 0.4307 V | fs, 125 C | statistic | max 0.45 V | +0.01933 V | 0.006944 V | passed |
| 2 | read_snm | 0.2147 V | sf, 125 C |  | min 0.12 V | +0.09472 V |  | passed |
| 2 | read_snm_mismatch over 40 samples | 0.1837 V | sf, 125 C | 37 | min 0.12 V | +0.06368 V | 0.008852 V | passed |
| 2 | write_margin | 0.674 V | fs, 125 C |  | min 0.25 V | +0.424 V |  | passed |
| 2 | read_current | 122.3 uA | ss, 125 C |  | min 15 uA | +107.3 uA |  | passed |
| 2 | drv without mismatch | 0.348 V | fs, 125 C |  | max 0.45 V | +0.102 V |  | passed |
| 2 | drv over 40 samples | 0.401 V | fs, 125 C | 30 | max 0.45 V | +0.049 V | 0.02002 V | passed |
| 2 | cell_area | 6.285 um2 | drawn |  | max 8 um2 | +1.715 um2 |  | passed |
| 2 | pattern |  | sign-off only |  | max 0 |  |  | not screened |
| 2 | read_snm_3sigma over 40 samples | 0.178 V | sf, 125 C | statistic | min 0.12 V | +0.05802 V | 0.003317 V | passed |
| 2 | write_margin_mismatch over 40 samples | 0.628 V | fs, 125 C | 4 | min 0.25 V | +0.378 V | 0.02053 V | passed |
| 2 | read_current_mismatch over 40 samples | 116.1 uA | ss, 125 C | 30 | min 15 uA | +101.1 uA | 2.874 uA | passed |
| 2 | drv_3sigma over 40 samples | 0.4217 V | fs, 125 C | statistic | max 0.45 V | +0.02828 V | 0.0075 V | passed |
| 3 | read_snm | 0.1825 V | sf, 125 C |  | min 0.12 V | +0.06249 V |  | passed |
| 3 | read_snm_mismatch over 40 samples | 0.1513 V | sf, 125 C | 34 | min 0.12 V | +0.0313 V | 0.01014 V | passed |
| 3 | write_margin | 0.737 V | fs, 125 C |  | min 0.25 V | +0.487 V |  | passed |
| 3 | read_current | 145.8 uA | ss, 125 C |  | min 15 uA | +130.8 uA |  | passed |
| 3 | drv without mismatch | 0.344 V | fs, 125 C |  | max 0.45 V | +0.106 V |  | passed |
| 3 | drv over 40 samples | 0.395 V | fs, 125 C | 10 | max 0.45 V | +0.055 V | 0.01451 V | passed |
| 3 | cell_area | 6.384 um2 | drawn |  | max 8 um2 | +1.616 um2 |  | passed |
| 3 | pattern |  | sign-off only |  | max 0 |  |  | not screened |
| 3 | read_snm_3sigma over 40 samples | 0.1413 V | sf, 125 C | statistic | min 0.12 V | +0.02125 V | 0.0038 V | passed |
| 3 | write_margin_mismatch over 40 samples | 0.691 V | fs, 125 C | 27 | min 0.25 V | +0.441 V | 0.0186 V | passed |
| 3 | read_current_mismatch over 40 samples | 139 uA | ss, 125 C | 6 | min 15 uA | +124 uA | 2.822 uA | passed |
| 3 | drv_3sigma over 40 samples | 0.3993 V | fs, 125 C | statistic | max 0.45 V | +0.05075 V | 0.005436 V | passed |
| 4 | read_snm | 0.2348 V | sf, 125 C |  | min 0.12 V | +0.1148 V |  | passed |
| 4 | read_snm_mismatch over 40 samples | 0.2071 V | sf, 125 C | 21 | min 0.12 V | +0.08711 V | 0.007364 V | passed |
| 4 | write_margin | 0.659 V | fs, 125 C |  | min 0.25 V | +0.409 V |  | passed |
| 4 | read_current | 127 uA | ss, 125 C |  | min 15 uA | +112 uA |  | passed |
| 4 | drv without mismatch | 0.339 V | fs, 125 C |  | max 0.45 V | +0.111 V |  | passed |
| 4 | drv over 40 samples | 0.379 V | fs, 125 C | 8 | max 0.45 V | +0.071 V | 0.01379 V | passed |
| 4 | cell_area | 6.507 um2 | drawn |  | max 8 um2 | +1.493 um2 |  | passed |
| 4 | pattern |  | sign-off only |  | max 0 |  |  | not screened |
| 4 | read_snm_3sigma over 40 samples | 0.2033 V | sf, 125 C | statistic | min 0.12 V | +0.08326 V | 0.002759 V | passed |
| 4 | write_margin_mismatch over 40 samples | 0.607 V | fs, 125 C | 28 | min 0.25 V | +0.357 V | 0.01828 V | passed |
| 4 | read_current_mismatch over 40 samples | 120.7 uA | ss, 125 C | 3 | min 15 uA | +105.7 uA | 2.695 uA | passed |
| 4 | drv_3sigma over 40 samples | 0.3953 V | fs, 125 C | statistic | max 0.45 V | +0.05469 V | 0.005165 V | passed |
| 5 | read_snm | 0.1943 V | sf, 125 C |  | min 0.12 V | +0.07435 V |  | passed |
| 5 | read_snm_mismatch over 40 samples | 0.1695 V | sf, 125 C | 17 | min 0.12 V | +0.04946 V | 0.007724 V | passed |
| 5 | write_margin | 0.706 V | fs, 125 C |  | min 0.25 V | +0.456 V |  | passed |
| 5 | read_current | 144 uA | ss, 125 C |  | min 15 uA | +129 uA |  | passed |
| 5 | drv without mismatch | 0.35 V | fs, 125 C |  | max 0.45 V | +0.1 V |  | passed |
| 5 | drv over 40 samples | 0.394 V | fs, 125 C | 11 | max 0.45 V | +0.056 V | 0.0143 V | passed |
| 5 | cell_area | 6.556 um2 | drawn |  | max 8 um2 | +1.444 um2 |  | passed |
| 5 | pattern |  | sign-off only |  | max 0 |  |  | not screened |
| 5 | read_snm_3sigma over 40 samples | 0.1638 V | sf, 125 C | statistic | min 0.12 V | +0.04376 V | 0.002894 V | passed |
| 5 | write_margin_mismatch over 40 samples | 0.669 V | fs, 125 C | 29 | min 0.25 V | +0.419 V | 0.01618 V | passed |
| 5 | read_current_mismatch over 40 samples | 140 uA | ss, 125 C | 23 | min 15 uA | +125 uA | 2.939 uA | passed |
| 5 | drv_3sigma over 40 samples | 0.4091 V | fs, 125 C | statistic | max 0.45 V | +0.04091 V | 0.005357 V | passed |

To take: cell_420_465_745_150_lvt_lvt (rank 2), the first member that passes every row over samples by at least 2 spreads. Its least margin is 2.45 spreads, at drv.

Candidates of the order that failed a row over samples and left the set: cell_420_465_745_150_svt_svt (drv over 40 samples), cell_420_465_835_150_svt_svt (drv over 40 samples).

## Fast set

Order: least WPU, then greatest worst-case read current (the least over the conditions of the row read_current), then the subcircuit name. This is the slides' HP criterion, max(Ion) at min(WPU).

The slides give a weighted criterion for the hardened (RH) set alone and none for HD or HP, so none is applied to this set.

67 candidates meet every nominal row. The first 5 that no row has failed, of 5 wanted:

| Rank | Subcircuit | WPU | WPG | WPD | L | Pull-down | Access | CR | PR | Area (um2) | Status |
|---|---|---|---|---|---|---|---|---|---|---|---|
| 1 | cell_420_700_1400_150_lvt_lvt | 0.42 | 0.7 | 1.4 | 0.15 | lvt | lvt | 2 | 0.6 | 7.8966 | passed |
| 2 | cell_420_700_1260_150_lvt_lvt | 0.42 | 0.7 | 1.26 | 0.15 | lvt | lvt | 1.8 | 0.6 | 7.5522 | passed |
| 3 | cell_420_700_1120_150_lvt_lvt | 0.42 | 0.7 | 1.12 | 0.15 | lvt | lvt | 1.6 | 0.6 | 7.2078 | passed |
| 4 | cell_420_700_980_150_lvt_lvt | 0.42 | 0.7 | 0.98 | 0.15 | lvt | lvt | 1.4 | 0.6 | 6.8634 | passed |
| 5 | cell_420_700_1400_150_svt_svt | 0.42 | 0.7 | 1.4 | 0.15 | svt | svt | 2 | 0.6 | 7.8966 | passed |

| Rank | Row | Worst | Condition | Sample | Limit | Margin | Spread | Status |
|---|---|---|---|---|---|---|---|---|
| 1 | read_snm | 0.2237 V | sf, 125 C |  | min 0.12 V | +0.1037 V |  | passed |
| 1 | read_snm_mismatch over 40 samples | 0.2049 V | ff, 125 C | 17 | min 0.12 V | +0.08488 V | 0.006677 V | passed |
| 1 | write_margin | 0.743 V | fs, 125 C |  | min 0.25 V | +0.493 V |  | passed |
| 1 | read_current | 211.9 uA | ss, 125 C |  | min 15 uA | +196.9 uA |  | passed |
| 1 | drv without mismatch | 0.289 V | fs, 125 C |  | max 0.45 V | +0.161 V |  | passed |
| 1 | drv over 40 samples | 0.342 V | fs, 125 C | 0 | max 0.45 V | +0.108 V | 0.01207 V | passed |
| 1 | cell_area | 7.897 um2 | drawn |  | max 8 um2 | +0.1034 um2 |  | passed |
| 1 | pattern |  | sign-off only |  | max 0 |  |  | not screened |
| 1 | read_snm_3sigma over 40 samples | 0.1995 V | ff, 125 C | statistic | min 0.12 V | +0.07949 V | 0.002502 V | passed |
| 1 | write_margin_mismatch over 40 samples | 0.717 V | fs, 125 C | 9 | min 0.25 V | +0.467 V | 0.01443 V | passed |
| 1 | read_current_mismatch over 40 samples | 206.8 uA | ss, 125 C | 17 | min 15 uA | +191.8 uA | 2.848 uA | passed |
| 1 | drv_3sigma over 40 samples | 0.3421 V | fs, 125 C | statistic | max 0.45 V | +0.1079 V | 0.004524 V | passed |
| 2 | read_snm | 0.2104 V | sf, 125 C |  | min 0.12 V | +0.09036 V |  | passed |
| 2 | read_snm_mismatch over 40 samples | 0.1855 V | sf, 125 C | 25 | min 0.12 V | +0.06546 V | 0.007277 V | passed |
| 2 | write_margin | 0.755 V | fs, 125 C |  | min 0.25 V | +0.505 V |  | passed |
| 2 | read_current | 205.9 uA | ss, 125 C |  | min 15 uA | +190.9 uA |  | passed |
| 2 | drv without mismatch | 0.3 V | fs, 125 C |  | max 0.45 V | +0.15 V |  | passed |
| 2 | drv over 40 samples | 0.336 V | fs, 125 C | 14 | max 0.45 V | +0.114 V | 0.01547 V | passed |
| 2 | cell_area | 7.552 um2 | drawn |  | max 8 um2 | +0.4478 um2 |  | passed |
| 2 | pattern |  | sign-off only |  | max 0 |  |  | not screened |
| 2 | read_snm_3sigma over 40 samples | 0.1805 V | sf, 125 C | statistic | min 0.12 V | +0.06047 V | 0.002726 V | passed |
| 2 | write_margin_mismatch over 40 samples | 0.714 V | fs, 125 C | 18 | min 0.25 V | +0.464 V | 0.01571 V | passed |
| 2 | read_current_mismatch over 40 samples | 194.8 uA | ss, 125 C | 34 | min 15 uA | +179.8 uA | 4.115 uA | passed |
| 2 | drv_3sigma over 40 samples | 0.3572 V | fs, 125 C | statistic | max 0.45 V | +0.09283 V | 0.005798 V | passed |
| 3 | read_snm | 0.1942 V | sf, 125 C |  | min 0.12 V | +0.07418 V |  | passed |
| 3 | read_snm_mismatch over 40 samples | 0.1717 V | sf, 125 C | 39 | min 0.12 V | +0.05169 V | 0.007008 V | passed |
| 3 | write_margin | 0.767 V | fs, -40 C |  | min 0.25 V | +0.517 V |  | passed |
| 3 | read_current | 198.6 uA | ss, 125 C |  | min 15 uA | +183.6 uA |  | passed |
| 3 | drv without mismatch | 0.313 V | fs, 125 C |  | max 0.45 V | +0.137 V |  | passed |
| 3 | drv over 40 samples | 0.356 V | fs, 125 C | 4 | max 0.45 V | +0.094 V | 0.01488 V | passed |
| 3 | cell_area | 7.208 um2 | drawn |  | max 8 um2 | +0.7922 um2 |  | passed |
| 3 | pattern |  | sign-off only |  | max 0 |  |  | not screened |
| 3 | read_snm_3sigma over 40 samples | 0.165 V | sf, 125 C | statistic | min 0.12 V | +0.04503 V | 0.002626 V | passed |
| 3 | write_margin_mismatch over 40 samples | 0.743 V | fs, 125 C | 19 | min 0.25 V | +0.493 V | 0.01372 V | passed |
| 3 | read_current_mismatch over 40 samples | 193 uA | ss, 125 C | 25 | min 15 uA | +178 uA | 3.016 uA | passed |
| 3 | drv_3sigma over 40 samples | 0.3727 V | fs, 125 C | statistic | max 0.45 V | +0.07726 V | 0.005575 V | passed |
| 4 | read_snm | 0.1736 V | sf, 125 C |  | min 0.12 V | +0.05356 V |  | passed |
| 4 | read_snm_mismatch over 40 samples | 0.1426 V | sf, 125 C | 28 | min 0.12 V | +0.02256 V | 0.006717 V | passed |
| 4 | write_margin | 0.778 V | fs, -40 C |  | min 0.25 V | +0.528 V |  | passed |
| 4 | read_current | 189.4 uA | ss, 125 C |  | min 15 uA | +174.4 uA |  | passed |
| 4 | drv without mismatch | 0.327 V | fs, 125 C |  | max 0.45 V | +0.123 V |  | passed |
| 4 | drv over 40 samples | 0.37 V | fs, 125 C | 31 | max 0.45 V | +0.08 V | 0.01341 V | passed |
| 4 | cell_area | 6.863 um2 | drawn |  | max 8 um2 | +1.137 um2 |  | passed |
| 4 | pattern |  | sign-off only |  | max 0 |  |  | not screened |
| 4 | read_snm_3sigma over 40 samples | 0.1462 V | sf, 125 C | statistic | min 0.12 V | +0.02625 V | 0.002517 V | passed |
| 4 | write_margin_mismatch over 40 samples | 0.735 V | fs, 125 C | 8 | min 0.25 V | +0.485 V | 0.01858 V | passed |
| 4 | read_current_mismatch over 40 samples | 182.3 uA | ss, 125 C | 9 | min 15 uA | +167.3 uA | 3.016 uA | passed |
| 4 | drv_3sigma over 40 samples | 0.3816 V | fs, 125 C | statistic | max 0.45 V | +0.06841 V | 0.005025 V | passed |
| 5 | read_snm | 0.3145 V | sf, 125 C |  | min 0.12 V | +0.1945 V |  | passed |
| 5 | read_snm_mismatch over 40 samples | 0.2893 V | sf, 125 C | 3 | min 0.12 V | +0.1693 V | 0.009519 V | passed |
| 5 | write_margin | 0.62 V | fs, 125 C |  | min 0.25 V | +0.37 V |  | passed |
| 5 | read_current | 182.9 uA | ss, 125 C |  | min 15 uA | +167.9 uA |  | passed |
| 5 | drv without mismatch | 0.368 V | fs, 125 C |  | max 0.45 V | +0.082 V |  | passed |
| 5 | drv over 40 samples | 0.412 V | fs, 125 C | 12 | max 0.45 V | +0.038 V | 0.01486 V | passed |
| 5 | cell_area | 7.897 um2 | drawn |  | max 8 um2 | +0.1034 um2 |  | passed |
| 5 | pattern |  | sign-off only |  | max 0 |  |  | not screened |
| 5 | read_snm_3sigma over 40 samples | 0.2766 V | sf, 125 C | statistic | min 0.12 V | +0.1566 V | 0.003567 V | passed |
| 5 | write_margin_mismatch over 40 samples | 0.562 V | fs, 125 C | 32 | min 0.25 V | +0.312 V | 0.0298 V | passed |
| 5 | read_current_mismatch over 40 samples | 173.2 uA | ss, 125 C | 19 | min 15 uA | +158.2 uA | 6.611 uA | passed |
| 5 | drv_3sigma over 40 samples | 0.425 V | fs, 125 C | statistic | max 0.45 V | +0.02503 V | 0.005567 V | passed |

To take: cell_420_700_1400_150_lvt_lvt (rank 1), the first member that passes every row over samples by at least 2 spreads. Its least margin is 8.95 spreads, at drv.
