# Sign-off time budget

The plan allows 40 minutes for `signoff run` on two cores and 60 minutes for the whole of CI. Every bench now runs on the extracted `ota`, which holds 1,187 devices (each finger and dummy finger of the layout is one) and 504 wiring capacitors against 177 devices in the schematic, so a run on the extraction costs 5 to 20 times one on the schematic.

The lines below come from one `taskset -c 0,1 signoff run signoff/cdc_frontend.toml`, run on 2026-12-20 on the layouts of `ota` and `comparator`, and the trimsweep line from a second one of the same day on the tree that added `trim_array`. signoff runs two simulations at a time there, so a bench's time on two cores is half the sum of its runs' times, each read from its run folder (from the deck's writing to the end of its log, and of the post's log where there is one). The schematic column is the same measure from `signoff sim signoff/cdc_frontend.toml BENCH --schematic` on 2026-12-19 with the decks of that day, and for the two comparator benches the sum of single-corner runs on 2026-12-20 (`--corner C`, and `--corner tt --samples 40`).

| bench | runs | on the extraction (s) | on the schematic (s) |
|---|---|---|---|
| loopgain | 7 corners | 73 | 5.3 |
| cmloop | 7 corners | 65 | 5.3 |
| headroom | 7 corners, operating points that stop at the first device probe on the extraction | 67 | 6.3 |
| noise | 7 corners | 54 | 5.4 |
| psrr | 40 samples at tt | 161 | 20.4 |
| offset | 40 samples at tt, a 12 us transient each | 672 | 72.9 |
| icmloop | 7 corners, an AC run and three 6.5 us transients each, then the behavioural post | 503 | 53.1 |
| comparator | 7 corners and 40 samples at tt, the samples stopping after the offset search | 143 | 118 |
| kickback | 7 corners, the comparator on the OTA | 83 | 32 |
| trimsweep | 7 corners, one 261 us transient each over all 256 codes and 4 repeated ones, then the DNL post | 108 | 70 |

The spec check took 1,845 s of the run's 1,999 s (33.3 minutes). The faults check took 153 s, most of it in the Cc fault, which rebuilds the OTA, extracts it and runs loopgain at the seven corners. DRC, LVS, extraction and the LEF check of the 14 cells took about a minute together. An earlier run of the same day without the comparator took 35.1 minutes with other work on the other six cores, so the times move by about 10 percent with the machine's load.

Two bench changes made on 2026-12-20 brought the run from 62 minutes to 35, with other work on the other six cores in both runs. The offset transient ends at 12 us and averages two chopper periods from 8 us, where it averaged four from 12 us of a 20 us run, and its step is left to the truncation error under a 200 ns ceiling. On one extracted sample the averages over 8 to 12 us, 12 to 16 us and 16 to 20 us agree to 0.01 uV, and the ceiling moves the result by 0.06 uV. The icmloop transients stop after the sixth cycle and their step has a 100 ns ceiling. At tt the residue moves from 0.0220 to 0.0216 and the far plates' spare from 120.0 to 121.3 mV.

The second run, with `trim_array` and its bench and faults, took 2,023 s (33.7 minutes): 1,782 s for the spec check, 239 s for the four faults, and under two minutes for DRC, LVS, extraction and the LEF check of the 15 cells. Its OTA and comparator benches took 52 to 561 s each, up to 25 percent under the first run's and 11 percent over it, with the clean-clone CI of the previous commit on the other six cores. The trim sweep's transient would take 54 s a corner on the extraction, and `option bypass=1`, which skips the evaluation of devices whose terminals have not moved, brings it to 32 s and moved no charge by more than 0.003 fC. The two trim faults rebuild only `trim_array`'s GDS, and the DNL fault then runs the sweep at the seven corners.

What is left of the 40 minutes for the supply and converter benches is about 6 minutes on two cores.
