# The hand cut, built up to commit 1857967 with Cin on chip. Kept for the comparison table of the README only; no tool reads it.

# INPUT DEVICE M1
set m1_length_um 0.13
set m1_finger_width_um 5.0
set m1_fingers 96

# CASCODE M3
set m3_length_um 0.13
set m3_finger_width_um 5.0
set m3_fingers 48

# OFF-CHIP INDUCTORS
set lg_nh 7.2
set ls_nh 1.025
set ld_nh 6.8

# SIGNAL CAPACITORS
set cin_width_um 65
set cin_length_um 65
set cx_width_um 3.625
set cx_length_um 3.625
set cout_width_um 24.1
set cout_length_um 24.1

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
