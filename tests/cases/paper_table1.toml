# ----------------------------------------------------------------------
# paper_table1.toml    Table I of the nulling-resistor paper
# ----------------------------------------------------------------------
# "Design and Performance Evaluation of 2-Stage OPAMP with Nulling Resistor
# and Miller Capacitance", section IV and Table I. The paper names no bias
# branch current or reference, so the [bias] values are chosen here and
# marked as such.

[constants]
kn_ua_v2     = 270
kp_ua_v2     = 70
vtn_v        = 0.5
vtp_v        = 0.5
lambda_n_1_v = 0.1
lambda_p_1_v = 0.1

[targets]
vdd_v      = 1.8
vss_v      = 0.0
cl_pf      = 2.0
cc_pf      = 1.0       # the value used, above 0.22 CL = 0.44 pF
slew_v_us  = 30
gbw_mhz    = 80
icmr_min_v = 0.9
icmr_max_v = 1.6
gain_db    = 70

[bias]
iref_ua = 30           # step 6 sizes M12 equal to M5, so Iref = ID5
id10_ua = 15           # not in the paper; taken equal to ID1
wl10    = 1            # step 11
