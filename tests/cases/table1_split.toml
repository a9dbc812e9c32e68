# ----------------------------------------------------------------------
# table1_split.toml    case written for test_squarelaw, Table I at +-0.9 V
# ----------------------------------------------------------------------
# The constants, loads, slew, GBW and bias of tests/cases/paper_table1.toml
# on rails of -0.9 V and +0.9 V. The input window (-0.1 V to 0.6 V) is
# chosen here so that ICMR(-) lies below 0 V. It is not a case of the paper.

[constants]
kn_ua_v2     = 270
kp_ua_v2     = 70
vtn_v        = 0.5
vtp_v        = 0.5
lambda_n_1_v = 0.1
lambda_p_1_v = 0.1

[targets]
vdd_v      = 0.9
vss_v      = -0.9
cl_pf      = 2.0
cc_pf      = 1.0
slew_v_us  = 30
gbw_mhz    = 80
icmr_min_v = -0.1
icmr_max_v = 0.6
gain_db    = 70

[bias]
iref_ua = 30
id10_ua = 15
wl10    = 1
