# Axmis

Axmis characterises the sky130 transistors nfet_01v8 and pfet_01v8 in ngspice 45 with the backscattering view of the saturated MOSFET, and will predict how the critical charge (Qcrit) of a storage node spreads with mismatch. It follows the thesis "A Physical MOSFET Saturation Current Mismatch Model Based on Backscattering Theory" (National Chiao Tung University, 2006). The user guide is in doc/index.rst, and the open items are in signoff/pending.

## Set-up

On a fresh machine two commands cover the work:

| Command | What it does |
|---|---|
| `make study` | creates .venv (Python 3.11, numpy, scipy, lmfit, matplotlib) and runs the default study axmis.toml with `python -m axmis run` |
| `make check` | installs the same plus pytest, runs the tests, builds the models afresh, prints signoff/pending, and runs `signoff run signoff/axmis.toml` |

The project needs these tools of the machine: ngspice 45, the sky130 PDK under `$PDK_ROOT`, and the sign-off command `signoff`, which judges the models against fresh ngspice runs. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN, PARTIAL, FAIL or ERROR is not.

## Results

| Path | Contents |
|---|---|
| reports/devices_tt.md | the nominal parameters of the 16 devices, C_eff and the extraction check |
| build/devices/tt.json | the device results that later stages read |
| build/reports/ | plots of Id-VG and r_c(VG) |
| build/failed/ | the deck and log of every failed run, with its seed |
