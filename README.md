# Axmis

Axmis tells a soft-error team which transistor parameter makes the critical charge (Qcrit) of a storage node spread from die to die. It reads the saturation current of the sky130 transistors nfet_01v8 and pfet_01v8, and of the IHP SG13G2 transistors sg13_lv_nmos and sg13_lv_pmos, in the backscattering view of the thesis "A Physical MOSFET Saturation Current Mismatch Model Based on Backscattering Theory" (National Chiao Tung University, 2006), in which the saturated drain current is

    Idsat = W C_eff [VG - (Vth0 - DIBL VD)] v_inj (1 - r_c)/(1 + r_c)

In this view the mismatch of a transistor is carried by its threshold voltage Vth0, its drain-induced barrier lowering DIBL and its backscattering coefficient r_c. C_eff is measured on the kit's models, and the injection velocity v_inj is an input of the study that is never fitted.

Every curve comes from ngspice 45 in batch mode, one deck a run. On sky130 Axmis reads the kit's combined model library (libs.tech/combined, section tt_mm), which draws mismatch into the BSIM4 instance parameter delvto of each transistor, and the three parameters of a transistor all move with it. The kit's libs.tech/ngspice library draws vth0, toxe and voff of each binned model instead. Axmis does not read it, and its split of the variance by transistor is not shown for it. The spreads of the three parameters are measured over Monte Carlo samples of every device size, fitted with area laws and propagated to the drain current. A regression of each strike case on four storage cells carries them on to the spread of Qcrit and names the transistor behind it. Every prediction is held against a direct Monte Carlo run, the project's own and that of signoff. The user guide is kept in doc/ as reStructuredText, and the open items are in signoff/pending.

## Dependencies

These are the Python packages that the users asked for. pyproject.toml lists them, with pytest as the test extra, and `make` installs exactly that list.

| Package | What it does here |
|---|---|
| numpy | holds the sweeps and samples, computes the spreads, correlations and predicted sigma_ID, and draws the mismatch model for the predicted sigma_Qcrit |
| scipy | supplies the Levenberg-Marquardt solver (MINPACK, through scipy.optimize.leastsq) that lmfit runs, and gives the tests their reference fit of the area laws |
| lmfit | fits every area law by least squares on the relative error, with the standard error of each parameter, and the nominal r_c of each device in the device stage |
| scikit-learn | fits the Qcrit surrogate of each strike case, a pipeline of polynomial terms, standard scaling and ridge regression with the penalty chosen by five-fold cross-validation |
| matplotlib | draws the plots under build/reports (Id-VG, r_c(VG) and sigma_ID of every size) |
| pytest | runs the tests under tests/ |

## Set-up

On a fresh machine two commands cover the work:

| Command | What it does |
|---|---|
| `make study` | creates .venv with Python 3.11 and the packages above, and runs the default study axmis.toml and the SG13G2 study axmis_sg13g2.toml with `python -m axmis --study FILE run` |
| `make check` | installs the same, runs the tests, builds the models afresh, prints signoff/pending, and runs `signoff run` on every signoff configuration |

The project needs these tools of the machine: ngspice 45, the sky130 and IHP SG13G2 PDKs under `$PDK_ROOT`, and the sign-off command `signoff`, which judges the models against fresh ngspice runs.

signoff/axmis.toml is the configuration of the default corner, signoff/axmis_sg13g2.toml that of the SG13G2 corner, and each further corner or kit has its own, signoff/axmis_NAME.toml with its own limits file. `make check` runs every configuration whole, one after the other, and fails unless each of them ends with SIGNOFF PASS. The last line of a passing `make check` is therefore the last configuration's SIGNOFF PASS, and only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN, PARTIAL, FAIL or ERROR is not. Where a configuration ends otherwise, make names it and adds its own error line after the last verdict, and where an earlier step fails, signoff does not run.

`make check` also fails when the fresh build changes signoff/pending, or changes or adds a deck under decks/generated, until the change is committed.

signoff reports the lock check as N/A, because no specification of this project is locked yet (there is no shared lock to compare with). The limits in signoff/axmis.limits.toml are the specification's until one is locked.

## Results

Every result is named by its corner's result name RESULT, which joins the kit, process, VDD and temperature (sky130_tt_1p80v_24p85c for the default study, sg13g2_tt_1p20v_24p85c for the SG13G2 study). The reports under reports/ and the decks under decks/generated are committed, and nothing under build/ is.

| Path | Contents |
|---|---|
| reports/devices_RESULT.md | the nominal parameters of the 16 devices, C_eff and the extraction check |
| reports/mismatch_RESULT.md | spreads, correlations, sigma_ID predictions against Monte Carlo, area laws and misses of the 16 sizes |
| reports/cells_RESULT.md | nominal Qcrit of the eight strike cases, the step and run-length studies and the latch write |
| reports/surrogate_RESULT.md | predicted against Monte Carlo sigma_Qcrit of each case, replay and attribution, and the transistor behind each spread |
| decks/generated/strike_RESULT.sp | the strike deck of the corner, with its nominal Qcrit table, which signoff's strike bench runs |
| decks/generated/strike_latch_RESULT.sp | the strike deck of the latch cases alone at an SG13G2 corner, for their cell Monte Carlo |
| reports/maps_RESULT.md | the draw maps of an SG13G2 corner and their test against direct kit draws |
| decks/generated/device_mc_RESULT.sp | Idsat of every size at its three checked steps, which signoff's device_mc bench runs |
| build/devices/RESULT.json | the device results that later stages read, with a checksum |
| build/mismatch/RESULT.json, build/mismatch/model_RESULT.json | the mismatch results, and the mismatch model: statistics of every size, the written area laws, the sigma_ID model |
| build/cells/RESULT.json | nominal searches, step study and latch write |
| build/tables/RESULT.json | the delvto tables of the cell transistor sizes (sky130) |
| build/maps/RESULT.json | the draw maps of the cell transistor sizes that pass their test (SG13G2) |
| build/cellmc/RESULT.json | attribution searches and the cell Monte Carlo |
| build/surrogate/RESULT.json, build/surrogate/model_RESULT.json | the surrogate fits and checks, and the written surrogates that the replay post script evaluates |
| build/reports/ | plots of Id-VG, r_c(VG) and sigma_ID (devices_RESULT_idvg.png and the like) |
| build/STAGE/results/ | each ngspice run, keyed by its deck and the name and contents of every file that the deck includes |
| build/failed/ | the deck, log, seed (or `nominal`) and reason of every failed run, until the same run succeeds |

Every result and report names the commit of the run that made it. Changes under reports/ and decks/generated and to signoff/pending, which the stages write themselves, leave that name the bare commit. Any other difference from the commit is named by file, for example "at commit abc1234 with uncommitted changes to axmis/strike.py and cells/keeper.sp", and counted once there are more than five files. An untracked file counts unless git ignores it, and a tree without git or outside a repository gives "no commit".
