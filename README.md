# Axmis

Axmis characterises the sky130 transistors nfet_01v8 and pfet_01v8 in ngspice 45 with the backscattering view of the saturated MOSFET, propagates their mismatch to the saturation current, searches the critical charge (Qcrit) of four storage cells, and predicts how that Qcrit spreads with mismatch and which transistor causes the spread. It follows the thesis "A Physical MOSFET Saturation Current Mismatch Model Based on Backscattering Theory" (National Chiao Tung University, 2006). The user guide is in doc/index.rst, and the open items are in signoff/pending.

## Set-up

On a fresh machine two commands cover the work:

| Command | What it does |
|---|---|
| `make study` | creates .venv (Python 3.11, numpy, scipy, matplotlib, scikit-learn) and runs the default study axmis.toml with `python -m axmis run` |
| `make check` | installs the same plus pytest, runs the tests, builds the models afresh, prints signoff/pending, and runs `signoff run signoff/axmis.toml` |

The project needs these tools of the machine: ngspice 45, the sky130 PDK under `$PDK_ROOT`, and the sign-off command `signoff`, which judges the models against fresh ngspice runs. The last line of `make check` is signoff's verdict, and only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN, PARTIAL, FAIL or ERROR is not, and where a step fails make adds its own error line after it.

signoff reports the lock check as N/A, because no specification of this project is locked yet (there is no shared lock to compare with). The limits in signoff/axmis.limits.toml are the specification's until one is locked.

## Results

| Path | Contents |
|---|---|
| reports/devices_tt.md | the nominal parameters of the 16 devices, C_eff and the extraction check |
| reports/mismatch_tt.md | spreads, correlations, sigma_ID predictions against Monte Carlo, area laws and misses of the 16 sizes |
| reports/cells_tt.md | nominal Qcrit of the eight strike cases, the step and run-length studies and the latch write |
| reports/surrogate_tt.md | predicted against Monte Carlo sigma_Qcrit of each case, replay and attribution, and the transistor behind each spread |
| build/mismatch/model_tt.json | the mismatch model: statistics of every size, the written area laws, the sigma_ID model |
| build/devices/tt.json | the device results that later stages read, with a checksum |
| build/reports/ | plots of Id-VG and r_c(VG) |
| build/devices/results/ | each ngspice run, keyed by its deck and every file that the deck includes |
| build/failed/ | the deck, log, seed (or `nominal`) and reason of every failed run, until the same run succeeds |
