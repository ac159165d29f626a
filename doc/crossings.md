# Corner crossings

The three signed-off corners pair the slow process with a hot, low supply and the fast process with a cold, high one. Every block bench was also run once at four crossings of the specification's ranges (1.8 V +-5 %, -40 to 125 C, the kit's process corners, res and cap high or low), outside CI. The settle bench has its own crossing runs (`make crossings-settle`, doc/dac_bias.md).

| Crossing | Process | Temperature | Supply | Res and cap |
|---|---|---|---|---|
| ss cold | ss | -40 C | 1.71 V | high |
| ff hot | ff | 125 C | 1.71 V | low |
| ff rc high | ff | -40 C | 1.89 V | high |
| ss rc low | ss | 125 C | 1.71 V | low |

The first two are `signoff sim ... --corner ss|ff --at temp=... --at vdd=...`, since `--at` sets the temperature and supply but not res and cap. For the last two, benches/rescap_crossing.py takes the deck that signoff assembled for the same bench (run.sp and cells.spice from the ss cold or ff hot run), rewrites its header with the kit's res and cap sections from $PDK_ROOT against the process, sets the temperature and the trailing vdd, and runs ngspice and the bench's post script. Those figures were judged against the rows by reading them. `make -j 2 crossings` runs everything, folders under build/crossings. The DAC runs used `--samples 0`, so fine_dac_dnl was not run at the crossings.

## Results

Every figure is from the schematic. Every block met every row at every crossing, and the DCO still covers 600 to 800 MHz with overlap at each.

| Block | Crossing | Row | Figure | Limit | Met | Target |
|---|---|---|---|---|---|---|
| dco | ss, -40 C, 1.71 V | range_low | f_low_mhz = 247.8 | at most 600 | yes | `make crossings-dco-ss-cold` |
| dco | ss, -40 C, 1.71 V | range_high | f_high_mhz = 940.8 | at least 800 | yes | `make crossings-dco-ss-cold` |
| dco | ss, -40 C, 1.71 V | band_overlap | overlap_pct = 37.68 | at least 30 | yes | `make crossings-dco-ss-cold` |
| dco | ff, 125 C, 1.71 V | range_low | f_low_mhz = 423.1 | at most 600 | yes | `make crossings-dco-ff-hot` |
| dco | ff, 125 C, 1.71 V | range_high | f_high_mhz = 1215 | at least 800 | yes | `make crossings-dco-ff-hot` |
| dco | ff, 125 C, 1.71 V | band_overlap | overlap_pct = 53.4 | at least 30 | yes | `make crossings-dco-ff-hot` |
| dco | ff, -40 C, 1.89 V, res and cap high | range_low | f_low_mhz = 405.6 | at most 600 | yes | `make crossings-dco-ff-rc-high` |
| dco | ff, -40 C, 1.89 V, res and cap high | range_high | f_high_mhz = 1554 | at least 800 | yes | `make crossings-dco-ff-rc-high` |
| dco | ff, -40 C, 1.89 V, res and cap high | band_overlap | overlap_pct = 38.94 | at least 30 | yes | `make crossings-dco-ff-rc-high` |
| dco | ss, 125 C, 1.71 V, res and cap low | range_low | f_low_mhz = 334.2 | at most 600 | yes | `make crossings-dco-ss-rc-low` |
| dco | ss, 125 C, 1.71 V, res and cap low | range_high | f_high_mhz = 941.2 | at least 800 | yes | `make crossings-dco-ss-rc-low` |
| dco | ss, 125 C, 1.71 V, res and cap low | band_overlap | overlap_pct = 52.1 | at least 30 | yes | `make crossings-dco-ss-rc-low` |
| dac | ss, -40 C, 1.71 V | tail_rc | tau_ns = 1.062 | at most 1.6 | yes | `make crossings-dac-ss-cold` |
| dac | ff, 125 C, 1.71 V | tail_rc | tau_ns = 1.454 | at most 1.6 | yes | `make crossings-dac-ff-hot` |
| dac | ff, -40 C, 1.89 V, res and cap high | tail_rc | tau_ns = 1.423 | at most 1.6 | yes | `make crossings-dac-ff-rc-high` |
| dac | ss, 125 C, 1.71 V, res and cap low | tail_rc | tau_ns = 0.9817 | at most 1.6 | yes | `make crossings-dac-ss-rc-low` |
| bias | ss, -40 C, 1.71 V | bias_settle | bias_settle_us = 0.2344 | at most 0.5 | yes | `make crossings-bias-ss-cold` |
| bias | ff, 125 C, 1.71 V | bias_settle | bias_settle_us = 0.103 | at most 0.5 | yes | `make crossings-bias-ff-hot` |
| bias | ff, -40 C, 1.89 V, res and cap high | bias_settle | bias_settle_us = 0.1019 | at most 0.5 | yes | `make crossings-bias-ff-rc-high` |
| bias | ss, 125 C, 1.71 V, res and cap low | bias_settle | bias_settle_us = 0.114 | at most 0.5 | yes | `make crossings-bias-ss-rc-low` |
| bbpd | ss, -40 C, 1.71 V | detector_signs | bbpd_errors = 0 | at most 0 | yes | `make crossings-bbpd-ss-cold` |
| bbpd | ss, -40 C, 1.71 V | detector_window | bbpd_window_ps = 1 | at most 10 | yes | `make crossings-bbpd-ss-cold` |
| bbpd | ss, -40 C, 1.71 V | detector_valid | bbpd_valid_ns = 2.121 | at most 3 | yes | `make crossings-bbpd-ss-cold` |
| bbpd | ff, 125 C, 1.71 V | detector_signs | bbpd_errors = 0 | at most 0 | yes | `make crossings-bbpd-ff-hot` |
| bbpd | ff, 125 C, 1.71 V | detector_window | bbpd_window_ps = 2 | at most 10 | yes | `make crossings-bbpd-ff-hot` |
| bbpd | ff, 125 C, 1.71 V | detector_valid | bbpd_valid_ns = 1.809 | at most 3 | yes | `make crossings-bbpd-ff-hot` |
| bbpd | ff, -40 C, 1.89 V, res and cap high | detector_signs | bbpd_errors = 0 | at most 0 | yes | `make crossings-bbpd-ff-rc-high` |
| bbpd | ff, -40 C, 1.89 V, res and cap high | detector_window | bbpd_window_ps = 3 | at most 10 | yes | `make crossings-bbpd-ff-rc-high` |
| bbpd | ff, -40 C, 1.89 V, res and cap high | detector_valid | bbpd_valid_ns = 1.276 | at most 3 | yes | `make crossings-bbpd-ff-rc-high` |
| bbpd | ss, 125 C, 1.71 V, res and cap low | detector_signs | bbpd_errors = 0 | at most 0 | yes | `make crossings-bbpd-ss-rc-low` |
| bbpd | ss, 125 C, 1.71 V, res and cap low | detector_window | bbpd_window_ps = 1 | at most 10 | yes | `make crossings-bbpd-ss-rc-low` |
| bbpd | ss, 125 C, 1.71 V, res and cap low | detector_valid | bbpd_valid_ns = 2.479 | at most 3 | yes | `make crossings-bbpd-ss-rc-low` |
| div | ss, -40 C, 1.71 V | div_counts | div_errors = 0 | at most 0 | yes | `make crossings-div-ss-cold` |
| div | ss, -40 C, 1.71 V | div_power | div_power_mw = 0.1018 | at most 0.8 | yes | `make crossings-div-ss-cold` |
| div | ff, 125 C, 1.71 V | div_counts | div_errors = 0 | at most 0 | yes | `make crossings-div-ff-hot` |
| div | ff, 125 C, 1.71 V | div_power | div_power_mw = 0.1134 | at most 0.8 | yes | `make crossings-div-ff-hot` |
| div | ff, -40 C, 1.89 V, res and cap high | div_counts | div_errors = 0 | at most 0 | yes | `make crossings-div-ff-rc-high` |
| div | ff, -40 C, 1.89 V, res and cap high | div_power | div_power_mw = 0.1272 | at most 0.8 | yes | `make crossings-div-ff-rc-high` |
| div | ss, 125 C, 1.71 V, res and cap low | div_counts | div_errors = 0 | at most 0 | yes | `make crossings-div-ss-rc-low` |
| div | ss, 125 C, 1.71 V, res and cap low | div_power | div_power_mw = 0.1085 | at most 0.8 | yes | `make crossings-div-ss-rc-low` |
| prescaler | ss, -40 C, 1.71 V | prescaler | miscounts = 0 | at most 0 | yes | `make crossings-prescaler-ss-cold` |
| prescaler | ss, -40 C, 1.71 V | prescaler_power | prescaler_power_mw = 0.04052 | at most 0.6 | yes | `make crossings-prescaler-ss-cold` |
| prescaler | ff, 125 C, 1.71 V | prescaler | miscounts = 0 | at most 0 | yes | `make crossings-prescaler-ff-hot` |
| prescaler | ff, 125 C, 1.71 V | prescaler_power | prescaler_power_mw = 0.04457 | at most 0.6 | yes | `make crossings-prescaler-ff-hot` |
| prescaler | ff, -40 C, 1.89 V, res and cap high | prescaler | miscounts = 0 | at most 0 | yes | `make crossings-prescaler-ff-rc-high` |
| prescaler | ff, -40 C, 1.89 V, res and cap high | prescaler_power | prescaler_power_mw = 0.04927 | at most 0.6 | yes | `make crossings-prescaler-ff-rc-high` |
| prescaler | ss, 125 C, 1.71 V, res and cap low | prescaler | miscounts = 0 | at most 0 | yes | `make crossings-prescaler-ss-rc-low` |
| prescaler | ss, 125 C, 1.71 V, res and cap low | prescaler_power | prescaler_power_mw = 0.04415 | at most 0.6 | yes | `make crossings-prescaler-ss-rc-low` |
| outbuf | ss, -40 C, 1.71 V | outbuf_duty_low | outbuf_duty_pct = 49.88 | at least 45 | yes | `make crossings-outbuf-ss-cold` |
| outbuf | ss, -40 C, 1.71 V | outbuf_duty_high | outbuf_duty_pct = 49.88 | at most 55 | yes | `make crossings-outbuf-ss-cold` |
| outbuf | ss, -40 C, 1.71 V | outbuf_edges | outbuf_edge_ps = 98.41 | at most 120 | yes | `make crossings-outbuf-ss-cold` |
| outbuf | ff, 125 C, 1.71 V | outbuf_duty_low | outbuf_duty_pct = 51.02 | at least 45 | yes | `make crossings-outbuf-ff-hot` |
| outbuf | ff, 125 C, 1.71 V | outbuf_duty_high | outbuf_duty_pct = 51.02 | at most 55 | yes | `make crossings-outbuf-ff-hot` |
| outbuf | ff, 125 C, 1.71 V | outbuf_edges | outbuf_edge_ps = 60.18 | at most 120 | yes | `make crossings-outbuf-ff-hot` |
| outbuf | ff, -40 C, 1.89 V, res and cap high | outbuf_duty_low | outbuf_duty_pct = 49.87 | at least 45 | yes | `make crossings-outbuf-ff-rc-high` |
| outbuf | ff, -40 C, 1.89 V, res and cap high | outbuf_duty_high | outbuf_duty_pct = 49.87 | at most 55 | yes | `make crossings-outbuf-ff-rc-high` |
| outbuf | ff, -40 C, 1.89 V, res and cap high | outbuf_edges | outbuf_edge_ps = 64.27 | at most 120 | yes | `make crossings-outbuf-ff-rc-high` |
| outbuf | ss, 125 C, 1.71 V, res and cap low | outbuf_duty_low | outbuf_duty_pct = 51.25 | at least 45 | yes | `make crossings-outbuf-ss-rc-low` |
| outbuf | ss, 125 C, 1.71 V, res and cap low | outbuf_duty_high | outbuf_duty_pct = 51.25 | at most 55 | yes | `make crossings-outbuf-ss-rc-low` |
| outbuf | ss, 125 C, 1.71 V, res and cap low | outbuf_edges | outbuf_edge_ps = 71.25 | at most 120 | yes | `make crossings-outbuf-ss-rc-low` |
