# crossed corners: what the first run found

`make crossings` ran from 16:32 to 17:52 UTC on 2026-12-20, with ota_gain run again at 17:55
because its bench was caught between the OTA's new FBP/FBN pins and its own update (every run
failed with "Too few parameters for subcircuit type ota"). doc/crossings.md holds the table.

**loops, output_cm.** vocm_err_mv is 138, 137, 72 and 199 mV at ss_cold_hv, ff_hot_lv, sf_cold
and ff_hot_phigh (limit 20 mV). The error is stage 8's (vocm_s8 1.128 V against VCM 0.99 V at
ss_cold_hv), from the loops bench's amplify-phase operating point with the flash as its load.
The loops bench under rework at the same time gave 132 mV at tt and 247 mV at ff_hot, so the
miss is not a crossing effect. It waits for the loops bench and the stage cells.

**ota_gain at ff_hot_lv.** The stage-1 OTA's DC gain is 71.5 dB at +/-0.15 V and 59.2 dB at
+/-0.35 V per side, against the architecture's budgets of 72 and 61 dB. Every other crossing
meets them (lowest 74.0 and 68.2 dB).

Every other bench meets its rows, goals and block checks at every crossing. The comparator's
1 mV decision is slowest at ss_cold_plow (1.30 ns), and start_ok and hold_ok are 1 everywhere.
