# Corner crossings

The five locked corners pair the slow process with heat and low supply, and the fast process with cold and high supply. Before the corners count as closed, each block's shortest bench was run once, outside CI, at the crossings that the specification's ranges allow. All runs below were made on 2026-12-25 on the schematic at commit 64398fe, with no layout drawn yet.

## Set-up

The configuration benches/crossings/crossings.toml includes the locked limits, repeats the library and benches of signoff/batram.toml, and adds four corners. It lies outside signoff/ so that CI does not run it. Its rows are the locked ones.

| Corner | Process | Supply (V) | Temperature (C) | res, cap |
|---|---|---|---|---|
| ss_cold | ss | 1.62 | -40 | high |
| ff_hot | ff | 1.62 | 125 | low |
| ss_hot_rc_low | ss | 1.62 | 125 | low |
| ff_cold_rc_high | ff | 1.98 | -40 | high |

`--corner` replaces a row's corners. `--at` replaces only the keys that it names in a row's own conditions and keeps the others. We therefore set each bench as follows:

- offset and read_snm run at the corner's supply and temperature.
- write_trip keeps the corner's supply and gets the corner's temperature through `--at temp`, in place of its own -40 C.
- hold_snm keeps its 1.0 V retention supply and gets the corner's temperature, so the crossing there is process and temperature.
- leakage gets the corner's supply and temperature, in place of its own 1.98 V and 85 C.

Mismatch uses signoff's fixed seeds, samples 1 to 10, the same at every corner. Sigmas from 10 samples are rough (a relative error of about 25%). The margin figures are mean less 4 sigma, as in the locked goals.

## Results

| Crossing | Bench | Samples | Figures | Limit | Status | Command |
|---|---|---|---|---|---|---|
| ss_cold | offset | 10 | sigma 8.32 mV | sigma at most 10 mV | met | `signoff sim benches/crossings/crossings.toml offset read_snm write_trip hold_snm --corner ss_cold --at temp=-40 --samples 10 -j 3 --out build/crossings/ss_cold` |
| ss_cold | read_snm | 10 | mean 362.7, sigma 11.7, margin 315.7 mV | margin at least 80 mV | met | as above |
| ss_cold | write_trip | 10 | mean 573.8, sigma 19.4, margin 496.1 mV | margin at least 250 mV | met | as above |
| ss_cold at 1.0 V | hold_snm | 10 | mean 436.4, sigma 8.9, margin 400.6 mV | margin at least 100 mV, sigma at most 25 mV | met | as above |
| ss_cold | leakage | 1 | 0.0022 uA | at most 2 uA (stretch) | met | `signoff sim benches/crossings/crossings.toml leakage --corner ss_cold --at vdd=1.62 --at temp=-40 -j 3 --out build/crossings/ss_cold_leakage` |
| ff_hot | offset | 10 | sigma 10.01 mV | sigma at most 10 mV | missed at 10 samples, met at 30 (below) | `signoff sim benches/crossings/crossings.toml offset read_snm write_trip hold_snm --corner ff_hot --at temp=125 --samples 10 -j 3 --out build/crossings/ff_hot` |
| ff_hot | read_snm | 10 | mean 297.9, sigma 9.9, margin 258.3 mV | margin at least 80 mV | met | as above |
| ff_hot | write_trip | 10 | mean 615.0, sigma 19.8, margin 535.7 mV | margin at least 250 mV | met | as above |
| ff_hot at 1.0 V | hold_snm | 10 | mean 375.3, sigma 6.5, margin 349.5 mV | margin at least 100 mV, sigma at most 25 mV | met | as above |
| ff_hot | leakage | 1 | 3.07 uA | at most 2 uA (stretch) | missed | `signoff sim benches/crossings/crossings.toml leakage --corner ff_hot --at vdd=1.62 --at temp=125 -j 3 --out build/crossings/ff_hot_leakage` |
| ss_hot_rc_low | offset | 10 | sigma 9.90 mV | sigma at most 10 mV | met | `signoff sim benches/crossings/crossings.toml offset read_snm write_trip hold_snm --corner ss_hot_rc_low --at temp=125 --samples 10 -j 3 --out build/crossings/ss_hot_rc_low` |
| ss_hot_rc_low | read_snm | 10 | mean 332.6, sigma 10.3, margin 291.3 mV | margin at least 80 mV | met | as above |
| ss_hot_rc_low | write_trip | 10 | mean 577.1, sigma 19.7, margin 498.4 mV | margin at least 250 mV | met | as above |
| ss_hot_rc_low at 1.0 V | hold_snm | 10 | mean 409.7, sigma 5.7, margin 386.7 mV | margin at least 100 mV, sigma at most 25 mV | met | as above |
| ss_hot_rc_low | leakage | 1 | 0.128 uA | at most 2 uA (stretch) | met | `signoff sim benches/crossings/crossings.toml leakage --corner ss_hot_rc_low --at vdd=1.62 --at temp=125 -j 3 --out build/crossings/ss_hot_rc_low_leakage` |
| ff_cold_rc_high | offset | 10 | sigma 9.60 mV | sigma at most 10 mV | met | `signoff sim benches/crossings/crossings.toml offset read_snm write_trip hold_snm --corner ff_cold_rc_high --at temp=-40 --samples 10 -j 3 --out build/crossings/ff_cold_rc_high` |
| ff_cold_rc_high | read_snm | 10 | mean 367.1, sigma 9.8, margin 327.9 mV | margin at least 80 mV | met | as above |
| ff_cold_rc_high | write_trip | 10 | mean 857.9, sigma 17.3, margin 788.6 mV | margin at least 250 mV | met | as above |
| ff_cold_rc_high at 1.0 V | hold_snm | 10 | mean 423.9, sigma 7.9, margin 392.3 mV | margin at least 100 mV, sigma at most 25 mV | met | as above |
| ff_cold_rc_high | leakage | 1 | 0.0032 uA | at most 2 uA (stretch) | met | `signoff sim benches/crossings/crossings.toml leakage --corner ff_cold_rc_high --at vdd=1.98 --at temp=-40 -j 3 --out build/crossings/ff_cold_rc_high_leakage` |

Every sample of every run gave its figure. The four runs of four benches took about 20 s each on 3 cores, and each leakage run about 7 s.

## Findings

The bitcell keeps wide margins at every crossing. The lowest read SNM margin is 258 mV at ff_hot, against 215 mV from 50 samples at the locked fastn_hot corner, and the write trip and hold margins stay above 490 and 340 mV.

The offset sigma from 10 samples is 10.01 mV at ff_hot, which signoff reports as missed. The same 10 seeds give 9.0 to 10.5 mV at the locked corners too (fastn_hot 10.48 mV), so the first 10 draws are simply wide. With the row's own 30 samples the crossings give 6.3 to 7.6 mV, and ff_hot is the highest at 7.57 mV. With the 30 samples that the row asks for, the offset is met at every crossing.

Array leakage misses the 2 uA stretch limit at 125 C. The row sets that limit at ff, 1.98 V and 85 C, where the same bench gives 0.96 uA. At ff and 125 C it is 3.07 uA at 1.62 V and 4.04 uA at 1.98 V, while ss at 1.62 V and 125 C gives only 0.128 uA. The 24-fold step from ss to ff at the same supply and temperature, and the 4.2-fold step from 85 to 125 C at 1.98 V, point to subthreshold conduction in the array's off devices. Nothing in the circuit was changed for this, because a cell with less leakage would mean longer or high-threshold devices and a new layout for a stretch figure. The case is listed in signoff/pending (crossing_leakage_hot).

The res and cap settings change nothing in these benches. The design and the kit cells that it uses hold only nfet_01v8, pfet_01v8 and pfet_01v8_hvt devices and ideal capacitors, with no kit resistor or capacitor. In the decks the setting only swaps the included parameter files (parameters_res_*, parameters_cap_* and rescap/res_*__cap_*), whose parameters reach the resistor, capacitor, bipolar and high-voltage device models alone. The passives runs repeated at the locked ss_hot and ff_cold, which differ only in res and cap, gave the same figures to the last digit of spec/values.csv. The extracted core carries its wiring as plain capacitors of fixed value, so the cap setting does not reach those either (read bench, below).

## Cross-checks

| Run | Samples | Result | Command |
|---|---|---|---|
| offset at the four crossings | 30 | sigma 6.34 (ss_cold), 7.57 (ff_hot), 7.48 (ss_hot_rc_low), 7.24 mV (ff_cold_rc_high) | `signoff sim benches/crossings/crossings.toml offset --corner ss_cold,ff_hot,ss_hot_rc_low,ff_cold_rc_high --samples 30 -j 3 --out build/crossings/offset30` |
| offset at the locked corners | 10 | sigma 10.01 (tt), 9.90 (ss_hot), 9.60 (ff_cold), 10.48 (fastn_hot), 9.00 mV (slown_cold) | `signoff sim signoff/batram.toml offset --samples 10 -j 3 --out build/crossings/locked_offset10` |
| ss_hot_rc_low repeated at ss_hot | 10 | same figures | `signoff sim signoff/batram.toml offset read_snm write_trip hold_snm --corner ss_hot --at temp=125 --samples 10 -j 3 --out build/crossings/locked_ss_hot` and `signoff sim signoff/batram.toml leakage --corner ss_hot --at vdd=1.62 --at temp=125 -j 3 --out build/crossings/locked_ss_hot_leakage` |
| ff_cold_rc_high repeated at ff_cold | 10 | same figures | `signoff sim signoff/batram.toml offset read_snm write_trip hold_snm --corner ff_cold --at temp=-40 --samples 10 -j 3 --out build/crossings/locked_ff_cold` and `signoff sim signoff/batram.toml leakage --corner ff_cold --at vdd=1.98 --at temp=-40 -j 3 --out build/crossings/locked_ff_cold_leakage` |
| hold SNM at 1.0 V and -40 C, tt, sf and fs | 10 | margin 395.3 (tt), 299.6 (fastn_hot, sigma 14.2), 342.7 mV (slown_cold) | `signoff sim signoff/batram.toml hold_snm --corner tt,fastn_hot,slown_cold --at temp=-40 --samples 10 -j 3 --out build/crossings/hold_cold` |
| leakage at ff, 1.98 V, 125 C | 1 | 4.04 uA | `signoff sim benches/crossings/crossings.toml leakage --corner ff_hot --at vdd=1.98 --at temp=125 -j 3 --out build/crossings/ff_hot_high_leakage` |
| leakage at the locked row's ff, 1.98 V, 85 C | 1 | 0.96 uA | `signoff sim signoff/batram.toml leakage -j 3 --out build/crossings/locked_leakage` |

The hold row holds every process at 125 C only, so the cold end of retention was run here for the three processes that the crossings leave out. The sf process at -40 C gives 299.6 mV there, close to the locked row's worst case (284 mV from 30 samples at fs and 125 C in the README's sign-off run) and three times the limit.

## Read bench and offset on the extracted core

Once the core was drawn and read access at ss_hot was reworked (notes/read_access.md), the read bench was run at the four crossings with the core's C-only extraction, and the offset bench again with 30 samples because the output latch it drives had changed. Both runs were made on 2026-12-25 with benches/crossings/crossings.toml, which now gives sram_core its layout as signoff/batram.toml does.

| Crossing | Readback errors | Access (ns) | Split (mV) | Gap (ps) | Kickback (mV) | Energy (pJ) | Offset sigma, 30 samples (mV) |
|---|---|---|---|---|---|---|---|
| ss_cold | 0 | 1.364 | 1367 | 251 | 508 | 4.51 | 6.33 |
| ff_hot | 0 | 1.019 | 1249 | 170 | 591 | 5.04 | 7.57 |
| ss_hot_rc_low | 0 | 1.361 | 1121 | 251 | 559 | 4.79 | 7.47 |
| ff_cold_rc_high | 0 | 0.671 | 1670 | 109 | 734 | 6.69 | 7.22 |

Commands: `signoff sim benches/crossings/crossings.toml read --corner ss_cold,ff_hot,ss_hot_rc_low,ff_cold_rc_high -j 2 --out build/lead/xread` and `signoff sim benches/crossings/crossings.toml offset --corner ss_cold,ff_hot,ss_hot_rc_low,ff_cold_rc_high -j 2 --out build/lead/xoffset`.

Every word reads back at every crossing and every figure is within its row. Slow and cold is the slowest read, 3 ps behind ss_hot, so ss_hot still stands for the slow end. The passives cases give exactly the figures of ss_hot and ff_cold, because the extraction writes the wiring as fixed capacitors that the kit's cap corner does not reach.
