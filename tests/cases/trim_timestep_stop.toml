# A part whose decision stopped at the comparator's clock edge with "timestep
# too small" on vref: fast_hot sample 27 under the planted trim fault (xn trim
# bank on xp), with the whole bank kicked and chgtol at its default of 1e-14.
# The corner is written out as signoff gives it for that sample.

fault = "tests/faults/trim_xn_bank_on_xp.patch"
libraries = [
    "cornerMOSlv.lib mos_ff_mismatch",
    "cornerMOShv.lib mos_ff_mismatch",
    "cornerRES.lib res_bcs_mismatch",
    "cornerCAP.lib cap_bcs_mismatch",
    "cornerHBT.lib hbt_bcs_mismatch",
    "cornerDIO.lib dio_ff",
]
seed = 27
temp = 85.0
vdd = 1.32
vref = 0.9
vcm = 0.66

# the transient that stopped, at 381.566 ns
code = 15
input_mv = -22.0673
decides_xp_above_xn = false
