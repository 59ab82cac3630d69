# BAND AND SOURCE
set band_low_ghz 1.8
set band_high_ghz 2.2
set source_ohm 50

# CURRENT BUDGET
# Largest supply current at 27 C and 1.2 V that the trim search may pick.
set search_ceiling_ma 5.6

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

# INPUT DEVICE M1
set m1_length_um 0.13
set m1_finger_width_um 5.0
set m1_fingers 96

# CASCODE M3
set m3_length_um 0.13
set m3_finger_width_um 5.0
set m3_fingers 48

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
set load_ohm 150

# INPUT DC BLOCK
set cin_width_um 65
set cin_length_um 65

# DAMPED SUPPLY DECAP
set cdecap_width_um 50
set cdecap_length_um 50
set rdecap_width_um 20.0
set rdecap_length_um 4.0

# OUTPUT SNUBBER
set rsnubber_width_um 2.0
set rsnubber_length_um 0.8
set csnubber_width_um 10
set csnubber_length_um 10

# CASCODE GATE
set rcascode_width_um 0.5
set rcascode_length_um 20.0
set ccascode_width_um 25
set ccascode_length_um 25

# CASCODE GATE REPLICA
set replica_p_length_um 1.0
set replica_p_finger_width_um 4.0
set replica_p_fingers 8
set replica_n_length_um 0.13
set replica_n_finger_width_um 1.0
set replica_n_fingers 1
set replica_r_width_um 0.5
set replica_r_length_um 10.0

# CONSTANT-GM REFERENCE
set ref_n_length_um 1.0
set ref_n_finger_width_um 2.0
set ref_n1_fingers 2
set ref_n2_fingers 8
set ref_p_length_um 1.0
set ref_p_finger_width_um 4.0
set ref_p_fingers 16
set ref_out_fingers 32
set ref_r_width_um 1.0
set ref_r_length_um 2.6
# Silicided poly rises about 3100 ppm/K against 170 ppm/K for rppd, and the
# mix sets how fast the constant-gm current rises with temperature.
set ref_rsil_width_um 0.5
set ref_rsil_length_um 100.0

# START-UP
set start_inject_width_um 1.0
set start_inject_length_um 0.5
set start_pullup_width_um 0.3
set start_pullup_length_um 8.0
set start_sense_width_um 1.0
set start_sense_length_um 0.5

# MIRROR M2 AND TRIM SEGMENTS
set m2_length_um 0.13
set m2_finger_width_um 1.0
set m2_fingers 12
set trim_unit_fingers 2
set switch_width_um 2.0
set switch_length_um 0.13

# BIAS FILTER AND FEED
set rfilter_width_um 0.5
set rfilter_length_um 20.0
set cfilter_width_um 20
set cfilter_length_um 20
set rfeed_width_um 0.5
set rfeed_length_um 20.0
