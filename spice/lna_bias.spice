* Constant-gm reference for the LNA bias
.subckt lna_bias enb iref vdd vss

* 1x device
* gm/ID 9.6, 24.5 uA/um at L 0.13 (nmos_l0p13), the M1 unit at 50 uA
XN1_1 nbias nbias vss vss sg13_lv_nmos w=2u l=0.13u ng=1
XN1_2 nbias nbias vss vss sg13_lv_nmos w=2u l=0.13u ng=1
XN1_3 nbias nbias vss vss sg13_lv_nmos w=2u l=0.13u ng=1
XN1_4 nbias nbias vss vss sg13_lv_nmos w=2u l=0.13u ng=1

* Kx device, K = 8
* gm/ID 17.5, 3.1 uA/um at L 0.13 (nmos_l0p13), an eighth of the unit density
XN2_01 pbias nbias ksource vss sg13_lv_nmos w=2u l=0.13u ng=1
XN2_02 pbias nbias ksource vss sg13_lv_nmos w=2u l=0.13u ng=1
XN2_03 pbias nbias ksource vss sg13_lv_nmos w=2u l=0.13u ng=1
XN2_04 pbias nbias ksource vss sg13_lv_nmos w=2u l=0.13u ng=1
XN2_05 pbias nbias ksource vss sg13_lv_nmos w=2u l=0.13u ng=1
XN2_06 pbias nbias ksource vss sg13_lv_nmos w=2u l=0.13u ng=1
XN2_07 pbias nbias ksource vss sg13_lv_nmos w=2u l=0.13u ng=1
XN2_08 pbias nbias ksource vss sg13_lv_nmos w=2u l=0.13u ng=1
XN2_09 pbias nbias ksource vss sg13_lv_nmos w=2u l=0.13u ng=1
XN2_10 pbias nbias ksource vss sg13_lv_nmos w=2u l=0.13u ng=1
XN2_11 pbias nbias ksource vss sg13_lv_nmos w=2u l=0.13u ng=1
XN2_12 pbias nbias ksource vss sg13_lv_nmos w=2u l=0.13u ng=1
XN2_13 pbias nbias ksource vss sg13_lv_nmos w=2u l=0.13u ng=1
XN2_14 pbias nbias ksource vss sg13_lv_nmos w=2u l=0.13u ng=1
XN2_15 pbias nbias ksource vss sg13_lv_nmos w=2u l=0.13u ng=1
XN2_16 pbias nbias ksource vss sg13_lv_nmos w=2u l=0.13u ng=1
XN2_17 pbias nbias ksource vss sg13_lv_nmos w=2u l=0.13u ng=1
XN2_18 pbias nbias ksource vss sg13_lv_nmos w=2u l=0.13u ng=1
XN2_19 pbias nbias ksource vss sg13_lv_nmos w=2u l=0.13u ng=1
XN2_20 pbias nbias ksource vss sg13_lv_nmos w=2u l=0.13u ng=1
XN2_21 pbias nbias ksource vss sg13_lv_nmos w=2u l=0.13u ng=1
XN2_22 pbias nbias ksource vss sg13_lv_nmos w=2u l=0.13u ng=1
XN2_23 pbias nbias ksource vss sg13_lv_nmos w=2u l=0.13u ng=1
XN2_24 pbias nbias ksource vss sg13_lv_nmos w=2u l=0.13u ng=1
XN2_25 pbias nbias ksource vss sg13_lv_nmos w=2u l=0.13u ng=1
XN2_26 pbias nbias ksource vss sg13_lv_nmos w=2u l=0.13u ng=1
XN2_27 pbias nbias ksource vss sg13_lv_nmos w=2u l=0.13u ng=1
XN2_28 pbias nbias ksource vss sg13_lv_nmos w=2u l=0.13u ng=1
XN2_29 pbias nbias ksource vss sg13_lv_nmos w=2u l=0.13u ng=1
XN2_30 pbias nbias ksource vss sg13_lv_nmos w=2u l=0.13u ng=1
XN2_31 pbias nbias ksource vss sg13_lv_nmos w=2u l=0.13u ng=1
XN2_32 pbias nbias ksource vss sg13_lv_nmos w=2u l=0.13u ng=1

* R_ref
* One strip in series with four in parallel (1.25 strips, about 690 ohm). A whole
* number of strips in series gives either 68 or 29 uA a unit, so we use this
* combination, which still scales with the R_T strips.
XR1 ksource rref vss rppd w=2u l=4u b=0
XR2 rref vss vss rppd w=2u l=4u b=0
XR3 rref vss vss rppd w=2u l=4u b=0
XR4 rref vss vss rppd w=2u l=4u b=0
XR5 rref vss vss rppd w=2u l=4u b=0

* PMOS mirror and output
* gm/ID 10.3, 2.5 uA/um at L 0.5 (pmos_l0p5), gm/gds 87 for the supply range
XP1 nbias pbias vdd vdd sg13_lv_pmos w=80u l=0.5u ng=16
XP2 pbias pbias vdd vdd sg13_lv_pmos w=80u l=0.5u ng=16
XP3 iref pbias vdd vdd sg13_lv_pmos w=80u l=0.5u ng=16

* Start-up
* XS1 pulls the two gate lines together while kick is high, so the loop has no
* zero-current solution. XS2 (one unit finger, 50 uA) holds kick low against
* the 1 to 3 uA of the long XS3 once the reference runs.
* gm/ID 3, 250 uA/um at L 0.13 (nmos_l0p13) with kick near VDD, a strong kick
XS1 pbias kick nbias vss sg13_lv_nmos w=1u l=0.13u ng=1
* the M1 unit, gm/ID 9.6 at 24.5 uA/um (nmos_l0p13)
XS2 kick nbias vss vss sg13_lv_nmos w=2u l=0.13u ng=1
* gm/ID 1.8, 26 uA/um at L 1 (pmos_l1), scaled to L 10 for about 1.7 uA
XS3 kick enb vdd vdd sg13_lv_pmos w=0.5u l=10u ng=1
* minimum logic size, only discharges kick
XS4 kick enb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1

* Enable
* local inverter, logic size, drives XD2 only
XE1 enlocal enb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XE2 enlocal enb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
* triode switches, a few hundred ohm against the 36 NMOS and 3 PMOS gates
XD1 nbias enb vss vss sg13_lv_nmos w=2u l=0.13u ng=1
XD2 pbias enlocal vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1

.ends lna_bias
