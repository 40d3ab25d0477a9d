# Test cases

The folders here are run folders for `python3 -m husmo.post` (the flow_ folders are for `python3 -m husmo.flow`), each holding the files that one bench deck writes with `wrdata`. The tests in tests/test_post.py give each folder to the command with `--dir` and check its figures against the known answer of the signal.

## 1 Generated cases

Every folder but those of sections 2 and 3 is written by make_cases.py, whose first line in each data file says so. The folders are named after the bench and the case.

| Prefix | Content |
|---|---|
| linearity_, fullscale_, settling_, supply_, startup_, function_, loop_, rail_, step_ | signals with a known answer, a worst value placed first and last, and dead circuits |
| flow_ | the register flow's slack report and route metrics, with the worst slack at either corner, and reports that are incomplete, repeated or unreadable |
| broken_ | a good folder cut to six rows, with one file missing, empty, without rows, or holding text, nan or a short row |

After a change to make_cases.py, it is run again from the project root (`python3 tests/cases/make_cases.py`). A test fails while the committed folders differ from what the script writes.

## 2 ngspice case

The data files in ngspice_loop were written by `ngspice -b loop.sp` in that folder. The deck breaks a known two-pole loop whose second pole comes from the loading of the break alone, and injects a voltage and a current there as benches/loop.sp does. The file layout of a complex vector and the signs of both injection ratios are then checked against ngspice itself.

## 3 Hand-written cases

The model and plot cases were typed by hand, each small enough to check by reading it.

| Case | Content |
|---|---|
| model_ideal.json | a model parameter file of an ideal ladder, every split exactly 1/2 and no offset |
| model_garbled.json, model_nan.json, model_no_key.json, model_short.json | parameter files that are not JSON, hold nan, lack a key, or hold too few stages |
| plots_model/ | model and agreement data in the formats that the model benches write, for the datasheet plots |
| plots_garbled/ | the same files with text and short rows |
