# Crossings

Each block's shortest bench, run once at every corner of `signoff/crossings.toml` by `make crossings` on 2026-12-25 at commit 9da1443 with uncommitted changes. Each section says which blocks were simulated from their schematic and which from their extracted layout. The mismatch bench uses three fixed-seed samples, and the other benches run without mismatch; the cell bench's mismatch set is a row of the configuration, run by CI.

## cell (clock_driver and dac_cell)

Netlists, as signoff sim printed them: Schematic of clock_driver, dac_cell. Blocks of the bench that are not named there were simulated from their extracted layout.

| Corner | Figures |
|---|---|
| ss_cold_apart | delay_rise_ns=2.0852, delay_fall_ns=2.0938, pulse_ns=3.9238, write_ns=1.376, pulse_margin=2.8516, flipped=1 |
| ss_cold_fastpass | delay_rise_ns=2.0856, delay_fall_ns=2.0941, pulse_ns=2.9433, write_ns=1.3765, pulse_margin=2.1383, flipped=1 |
| ss_hot_fastpass | delay_rise_ns=2.3699, delay_fall_ns=2.3949, pulse_ns=3.4307, write_ns=1.7381, pulse_margin=1.9739, flipped=1 |
| ff_hot_low | delay_rise_ns=1.3319, delay_fall_ns=1.3329, pulse_ns=3.6023, write_ns=1.0174, pulse_margin=3.5407, flipped=1 |
| ff_cold_slowpass | delay_rise_ns=0.74562, delay_fall_ns=0.74567, pulse_ns=4.1329, write_ns=0.46982, pulse_margin=8.7967, flipped=1 |
| ff_hot_slowpass | delay_rise_ns=0.94949, delay_fall_ns=0.95118, pulse_ns=5.2134, write_ns=0.72172, pulse_margin=7.2236, flipped=1 |
| tt_apart_low | delay_rise_ns=0.9794, delay_fall_ns=0.98184, pulse_ns=3.6586, write_ns=0.73542, pulse_margin=4.9748, flipped=1 |

- row retiming_rise_crossing, met on the schematic: 2.36992 ns (at most 3) at ss_hot_fastpass; 7 values from 0.74562 to 2.3699
- row retiming_fall_crossing, met on the schematic: 2.3949 ns (at most 3) at ss_hot_fastpass; 7 values from 0.74567 to 2.3949
- row latch_flips_crossing, met on the schematic: 1 (at least 1) at ss_cold_apart; 7 values from 1 to 1
- row pulse_margin_crossing, met on the schematic: 1.973867 (at least 1.5) at ss_hot_fastpass; 7 values from 1.9739 to 8.7967

## unit_op (bias and unit_array)

Netlists, as signoff sim printed them: Schematic of bias. Blocks of the bench that are not named there were simulated from their extracted layout.

| Corner | Figures |
|---|---|
| ss_cold_apart | src_vov=0.47402, cas_vov=0.15753, cas_vsd=1.4798, headroom_v=1.0316, vbp_v=2.3526, vcp_v=1.3001, zout_mohm=37400 |
| ss_cold_fastpass | src_vov=0.47402, cas_vov=0.15753, cas_vsd=1.4798, headroom_v=1.0316, vbp_v=2.3526, vcp_v=1.3001, zout_mohm=37400 |
| ss_hot_fastpass | src_vov=0.61489, cas_vov=0.17681, cas_vsd=1.5842, headroom_v=1.1917, vbp_v=2.3581, vcp_v=1.5398, zout_mohm=30596 |
| ff_hot_low | src_vov=0.58759, cas_vov=0.16732, cas_vsd=1.0359, headroom_v=1.1549, vbp_v=1.8245, vcp_v=1.1655, zout_mohm=22807 |
| ff_cold_slowpass | src_vov=0.45302, cas_vov=0.14952, cas_vsd=1.5873, headroom_v=1.0025, vbp_v=2.477, vcp_v=1.5833, zout_mohm=35454 |
| ff_hot_slowpass | src_vov=0.58776, cas_vov=0.16711, cas_vsd=1.6898, headroom_v=1.1549, vbp_v=2.4843, vcp_v=1.8182, zout_mohm=15486 |
| tt_apart_low | src_vov=0.52489, cas_vov=0.16196, cas_vsd=0.92171, headroom_v=1.0868, vbp_v=1.7532, vcp_v=0.88534, zout_mohm=30269 |


## wake (bias and unit_array)

Netlists, as signoff sim printed them: Schematic of bias. Blocks of the bench that are not named there were simulated from their extracted layout.

| Corner | Figures |
|---|---|
| ss_cold_apart | wake_us=1.3608 |
| ss_cold_fastpass | wake_us=1.2814 |
| ss_hot_fastpass | wake_us=1.6662 |
| ff_hot_low | wake_us=1.6322 |
| ff_cold_slowpass | wake_us=1.3329 |
| ff_hot_slowpass | wake_us=1.7146 |
| tt_apart_low | wake_us=1.4825 |


## mismatch (bias and unit_array)

Netlists, as signoff sim printed them: Schematic of bias. Blocks of the bench that are not named there were simulated from their extracted layout.

| Corner | Figures |
|---|---|
| ss_cold_apart | sigma_pct=0.58531..0.63184(sigma 0.0235) |
| ss_cold_fastpass | sigma_pct=0.58531..0.63184(sigma 0.0235) |
| ss_hot_fastpass | sigma_pct=0.45177..0.49076(sigma 0.0203) |
| ff_hot_low | sigma_pct=0.46932..0.50937(sigma 0.0207) |
| ff_cold_slowpass | sigma_pct=0.61049..0.65849(sigma 0.0242) |
| ff_hot_slowpass | sigma_pct=0.46923..0.50928(sigma 0.0207) |
| tt_apart_low | sigma_pct=0.52604..0.56936(sigma 0.0221) |


## step (whole macro)

Netlists, as signoff sim printed them: Schematic of bias, dac_cell, clock_driver, load. Blocks of the bench that are not named there were simulated from their extracted layout.

| Corner | Figures |
|---|---|
| ss_cold_fastpass | fs_error_pct=0.088929, settle_ns=7.399, kick_lsb=0.001474 |

- row kick_crossing, met on the schematic: 0.00147403 LSB (at most 0.5) at ss_cold_fastpass

