* Two drain fingers in the form Magic extracts, one drawn the other way round
.subckt classf_core RF_IN DRAIN VDD EN VSS
X0 DRAIN__label3xt1 gate VSS__label1xt4 VSS__label1xt5 sg13_lv_nmos ad=0.38p pd=2.38u
+ as=0.38p ps=2.38u w=2u l=0.13u pre_layout=0
X1 VSS__label1xt6 gate__a_1_2t0 DRAIN VSS__label1xt7 sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=0.13u pre_layout=0
X2 bias bias VSS VSS__label1xt8 sg13_lv_nmos ad=0.68p pd=4.68u as=0.68p ps=4.68u w=2u l=0.13u pre_layout=0
X3 RF_IN coupled cap_cmim l=25.765u w=25.765u
R0 DRAIN__label3xt1 DRAIN 0.5
.ends
