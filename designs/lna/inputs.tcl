# BAND AND SOURCE
set band_low_ghz 1.8
set band_high_ghz 2.2
set source_ohm 50

# DEGENERATION BONDWIRE
set bondwire_nh_per_mm 1.0
set ls_bondwire_mm 1.2
set ls_bondwires 1

# CAP_CMIM
# Area and perimeter terms of the kit's cmim_core at cap_typ, and the
# least side of its cell.
set cmim_area_ff_per_um2 1.5
set cmim_perimeter_ff_per_um 0.04
set cmim_side_least_um 1.14

# MANY FINGERS
# One outer fringe per instance and shared diffusions, from studies/fingers.sp
set finger_fringe_ff 0.99
set shared_junction_ratio 0.56

# RPPD
# Sheet resistance of the kit's rppd at res typ, wcs and bcs
# (rsh_rppd of cornerRES.lib) and its end resistance, which no corner
# moves, for the snubber, the decap and the bias resistors of the model
set rppd_sheet_ohm 260
set rppd_sheet_wcs_ohm 286
set rppd_sheet_bcs_ohm 234
set rppd_end_ohm_um 35

# OUTPUT MATCH
# Resistance that Cout and the 50 ohm load present at ld at the centre
set load_ohm 100
