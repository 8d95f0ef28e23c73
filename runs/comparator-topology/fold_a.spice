* candidate fold_a: pMOS pair folded into resistor sinks, nMOS common-gate, pMOS mirror, nMOS common-source, inverter
.subckt vtc_comparator vdd vss ibias vin ramp stop
xmb vbn ibias sb vdd sg13_lv_pmos w=3.11u l=4u ng=1 m=1
xrba vdd rb_1 vss rhigh w=0.5u l=10.71u
xrbb rb_1 rb_2 vss rhigh w=0.5u l=10.71u
xrbc rb_2 rb_3 vss rhigh w=0.5u l=10.71u
xrbd rb_3 sb vss rhigh w=0.5u l=10.71u
xmnb vbn vbn vss vss sg13_lv_nmos w=2u l=2u ng=1 m=1
xmnp vbp vbn vss vss sg13_lv_nmos w=2u l=2u ng=1 m=1
xmpd vbp vbp vdd vdd sg13_lv_pmos w=2u l=2u ng=1 m=1
xmt s vbp vdd vdd sg13_lv_pmos w=8u l=2u ng=4 m=1
xmr fr ramp s s sg13_lv_pmos w=160u l=1u ng=16 m=1
xmv fv vin s s sg13_lv_pmos w=160u l=1u ng=16 m=1
xrr fr vss vss rhigh w=0.5u l=11.13u
xrv fv vss vss rhigh w=0.5u l=11.13u
xmpb vb vbp vdd vdd sg13_lv_pmos w=4.8u l=2u ng=2 m=1
xmcb vb vb fb vss sg13_lv_nmos w=4u l=1u ng=1 m=1
xrcba fb rcb_1 vss rhigh w=0.5u l=10.25u
xrcbb rcb_1 vss vss rhigh w=0.5u l=10.25u
xmcr dr vb fr vss sg13_lv_nmos w=4u l=1u ng=1 m=1
xmcv dv vb fv vss sg13_lv_nmos w=4u l=1u ng=1 m=1
xmlr dr dr vdd vdd sg13_lv_pmos w=2u l=1u ng=1 m=1
xmlv dv dr vdd vdd sg13_lv_pmos w=2u l=1u ng=1 m=1
xmcs x dv vss vss sg13_lv_nmos w=1u l=0.5u ng=1 m=1
xmcl x vbp vdd vdd sg13_lv_pmos w=2u l=2u ng=1 m=1
xmip stop x vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
xmin stop x vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
.ends vtc_comparator
