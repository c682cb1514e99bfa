* Dark steady column level of the bench pixel at each corner (gritta/steady.py: 0.49 V at ss_cold,
* 0.79 V at tt, 1.07 V at ff_hot). The corners differ in supply, so the supply selects the level.
.param dark_col = {vdd < 1.75 ? 0.49 : (vdd < 1.85 ? 0.79 : 1.07)}
* the driven column's source sits 50 mV higher, 5 uA across its 10 kOhm
.param dark_source = {dark_col + 0.05}
