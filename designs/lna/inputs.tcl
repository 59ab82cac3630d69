# BAND AND SOURCE
set band_low_ghz 1.8
set band_high_ghz 2.2
set source_ohm 50

# OPERATING POINT
# M1's current and the cascode gate vb3 against vss, as the op bench
# printed them on the schematic at 1.2 V (vb3 is vgs_m3_v plus vsb_m3_v).
# They come from the bias network, which the size step does not size.
set tt_m1_ma 4.8981
set tt_vb3_v 0.8883
set ss_hot_m1_ma 5.4309
set ss_hot_vb3_v 0.9023
set ff_cold_m1_ma 4.3957
set ff_cold_vb3_v 0.8855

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

# LAYOUT
# The extraction writes one device per finger. Its Cgs, Cgd and Cdd per um
# against the table's finger are from studies/fingers.sp, and the wiring
# capacitances are the extraction's, summed over each pair of nets, from
# the sparam bench at tt in the .ci/run of bcc4abc.
set layout_cgs_ratio 0.745
set layout_cgd_ratio 0.792
set layout_cdd_ratio 0.716
set wire_g1_vss_ff 40.1
set wire_rf_in_vss_ff 37.9
set wire_g1_src_ff 16.9
set wire_g1_d1_ff 9.1
set wire_d1_src_ff 64.7
set wire_d1_ld_ff 32.4
set wire_d1_vb3_ff 12.9
set wire_d1_vss_ff 12.1
set wire_src_vss_ff 15.4
set wire_ld_vss_ff 20.0

# RPPD
# Sheet and end resistance of the kit's rppd at typical, for the snubber
# and the decap in the network model
set rppd_sheet_ohm 260
set rppd_end_ohm_um 35

# OUTPUT MATCH
# Resistance that Cout and the 50 ohm load present at ld at the centre
set load_ohm 100
