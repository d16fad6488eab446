# Sign-off time budget

The plan allows 40 minutes for `signoff run` on two cores and 60 minutes for the whole of CI. Each line below is a bench timed alone with `taskset -c 0,1 signoff sim signoff/cdc_frontend.toml BENCH --schematic` over all seven corners, or over the 40 mismatch samples at tt where its row asks for samples (`--corner tt --samples 40`). The runs were made on 2026-12-19 on the schematic of `ota` with its ICMFB (step 5b). A line is renewed when its bench changes, and extraction lines join when the OTA's layout exists (step 6).

| bench | runs | time on two cores (s) |
|---|---|---|
| loopgain | 7 corners | 5.3 |
| cmloop | 7 corners | 5.3 |
| headroom | 7 corners | 6.3 |
| noise | 7 corners | 5.4 |
| icmloop | 7 corners, an AC run and three 8.5 us transients each, then the behavioural post | 53.1 |
| psrr | 40 samples at tt | 20.4 |
| offset | 40 samples at tt, 20 us transient each | 72.9 |

The whole `taskset -c 0,1 signoff run signoff/cdc_frontend.toml` took about 200 s on the same day, 162 s of it in the spec check. The trim sweep, the comparator, the supply bench and the converter benches are still to come, so the total can only be held to 40 minutes once every bench exists.
