# BAND AND SOURCE
set band_low_ghz 1.8
set band_high_ghz 2.2
set source_ohm 50

# DEGENERATION BONDWIRES
# The search takes Ls from each of these lengths, as one wire and as two
# in parallel. Each wire's series R is the corner's r_bond_per_nh.
set bondwire_nh_per_mm 1.0
set ls_bondwire_mm {0.8 1.0 1.2 1.5 2.0}
set ls_bondwires {1 2}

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
# Resistances that Cout and the 50 ohm load may present at ld at the centre
set load_ohm {150 200 250 300}

# S21 GOAL OF THE SEARCH
# 11 dB plus the model's largest S21 error against the sparam bench, +0.42 dB
# on the layout view at ff_cold (README, "Model against simulation")
set s21_least_db 11
set s21_model_error_db 0.42

# BOARD DC BLOCK
# In front of Lg on the board (review Q3)
set dc_block_pf 10
set dc_block_ohm 0.1

# INPUT DEVICE M1
set m1_length_um 0.13
set m1_finger_width_um 5.0
set m1_fingers 96

# CASCODE M3
set m3_length_um 0.13
set m3_finger_width_um 5.0
set m3_fingers 48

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

# PRODUCTION TRIM SEARCH
# Largest supply current at 27 C and 1.2 V that the search may pick.
set search_ceiling_ma 5.6
