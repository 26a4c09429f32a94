* Threshold and common-mode reference from iref
.subckt vcgen iref th_p th_n tho_p tho_n vcm vctrim2 vctrim1 vctrim0 vdd vss

* iref mirror into the ladder, 1:1
XMNR iref iref vss vss sg13_lv_nmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMNM pd iref vss vss sg13_lv_nmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMPD pd pd vdd vdd sg13_lv_pmos w=8u l=2u as=2.72p ad=2.72p ps=16.7u pd=16.7u
XMPL top pd vdd vdd sg13_lv_pmos w=8u l=2u as=2.72p ad=2.72p ps=16.7u pd=16.7u

* ladder, one unit is 1.667 mV at 10 uA; the base segment sets 30 mV per side at code 0
XRpB vcm p18 vss rppd w=2u l=21.85u b=0 m=1
XRp20_0 p18 p18_0 vss rppd w=2u l=0.96u b=0 m=1
XRp20_1 p18_0 p20 vss rppd w=2u l=0.96u b=0 m=1
XRp22_0 p20 p20_0 vss rppd w=2u l=0.96u b=0 m=1
XRp22_1 p20_0 p22 vss rppd w=2u l=0.96u b=0 m=1
XRp24_0 p22 p22_0 vss rppd w=2u l=0.96u b=0 m=1
XRp24_1 p22_0 p24 vss rppd w=2u l=0.96u b=0 m=1
XRp26_0 p24 p24_0 vss rppd w=2u l=0.96u b=0 m=1
XRp26_1 p24_0 p26 vss rppd w=2u l=0.96u b=0 m=1
XRp27_0 p26 p27 vss rppd w=2u l=0.96u b=0 m=1
XRp28_0 p27 p28 vss rppd w=2u l=0.96u b=0 m=1
XRp29_0 p28 p29 vss rppd w=2u l=0.96u b=0 m=1
XRp30_0 p29 p30 vss rppd w=2u l=0.96u b=0 m=1
XRp31_0 p30 p31 vss rppd w=2u l=0.96u b=0 m=1
XRp32_0 p31 p32 vss rppd w=2u l=0.96u b=0 m=1
XRp33_0 p32 p33 vss rppd w=2u l=0.96u b=0 m=1
XRp35_0 p33 p33_0 vss rppd w=2u l=0.96u b=0 m=1
XRp35_1 p33_0 p35 vss rppd w=2u l=0.96u b=0 m=1
XRp37_0 p35 p35_0 vss rppd w=2u l=0.96u b=0 m=1
XRp37_1 p35_0 p37 vss rppd w=2u l=0.96u b=0 m=1
XRp39_0 p37 p37_0 vss rppd w=2u l=0.96u b=0 m=1
XRp39_1 p37_0 p39 vss rppd w=2u l=0.96u b=0 m=1
XRp41_0 p39 p39_0 vss rppd w=2u l=0.96u b=0 m=1
XRp41_1 p39_0 top vss rppd w=2u l=0.96u b=0 m=1
XRnB vcm n18 vss rppd w=2u l=21.85u b=0 m=1
XRn20_0 n18 n18_0 vss rppd w=2u l=0.96u b=0 m=1
XRn20_1 n18_0 n20 vss rppd w=2u l=0.96u b=0 m=1
XRn22_0 n20 n20_0 vss rppd w=2u l=0.96u b=0 m=1
XRn22_1 n20_0 n22 vss rppd w=2u l=0.96u b=0 m=1
XRn24_0 n22 n22_0 vss rppd w=2u l=0.96u b=0 m=1
XRn24_1 n22_0 n24 vss rppd w=2u l=0.96u b=0 m=1
XRn26_0 n24 n24_0 vss rppd w=2u l=0.96u b=0 m=1
XRn26_1 n24_0 n26 vss rppd w=2u l=0.96u b=0 m=1
XRn27_0 n26 n27 vss rppd w=2u l=0.96u b=0 m=1
XRn28_0 n27 n28 vss rppd w=2u l=0.96u b=0 m=1
XRn29_0 n28 n29 vss rppd w=2u l=0.96u b=0 m=1
XRn30_0 n29 n30 vss rppd w=2u l=0.96u b=0 m=1
XRn31_0 n30 n31 vss rppd w=2u l=0.96u b=0 m=1
XRn32_0 n31 n32 vss rppd w=2u l=0.96u b=0 m=1
XRn33_0 n32 n33 vss rppd w=2u l=0.96u b=0 m=1
XRn35_0 n33 n33_0 vss rppd w=2u l=0.96u b=0 m=1
XRn35_1 n33_0 n35 vss rppd w=2u l=0.96u b=0 m=1
XRn37_0 n35 n35_0 vss rppd w=2u l=0.96u b=0 m=1
XRn37_1 n35_0 n37 vss rppd w=2u l=0.96u b=0 m=1
XRn39_0 n37 n37_0 vss rppd w=2u l=0.96u b=0 m=1
XRn39_1 n37_0 n39 vss rppd w=2u l=0.96u b=0 m=1
XRn41_0 n39 n39_0 vss rppd w=2u l=0.96u b=0 m=1
XRn41_1 n39_0 bot vss rppd w=2u l=0.96u b=0 m=1

* replica of a comparator input device at its own current density, over the tail headroom
XMRA bot bot rs vss sg13_lv_nmos w=3u l=2u as=1.02p ad=1.02p ps=6.68u pd=6.68u
XMRB bot bot rs vss sg13_lv_nmos w=3u l=2u as=1.02p ad=1.02p ps=6.68u pd=6.68u
XRT rs vss vss rppd w=1u l=125u b=0 m=1

* trim inverters
XMIP0 t0n vctrim0 vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMIN0 t0n vctrim0 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMIP1 t1n vctrim1 vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMIN1 t1n vctrim1 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMIP2 t2n vctrim2 vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMIN2 t2n vctrim2 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* th_p select
XSTH_P00LN p18 t0n th_p_0_0 vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XSTH_P00LP p18 vctrim0 th_p_0_0 vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XSTH_P00HN p20 vctrim0 th_p_0_0 vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XSTH_P00HP p20 t0n th_p_0_0 vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XSTH_P01LN p22 t0n th_p_0_1 vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XSTH_P01LP p22 vctrim0 th_p_0_1 vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XSTH_P01HN p24 vctrim0 th_p_0_1 vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XSTH_P01HP p24 t0n th_p_0_1 vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XSTH_P02LN p26 t0n th_p_0_2 vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XSTH_P02LP p26 vctrim0 th_p_0_2 vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XSTH_P02HN p28 vctrim0 th_p_0_2 vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XSTH_P02HP p28 t0n th_p_0_2 vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XSTH_P03LN p30 t0n th_p_0_3 vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XSTH_P03LP p30 vctrim0 th_p_0_3 vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XSTH_P03HN p32 vctrim0 th_p_0_3 vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XSTH_P03HP p32 t0n th_p_0_3 vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XSTH_P10LN th_p_0_0 t1n th_p_1_0 vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XSTH_P10LP th_p_0_0 vctrim1 th_p_1_0 vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XSTH_P10HN th_p_0_1 vctrim1 th_p_1_0 vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XSTH_P10HP th_p_0_1 t1n th_p_1_0 vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XSTH_P11LN th_p_0_2 t1n th_p_1_1 vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XSTH_P11LP th_p_0_2 vctrim1 th_p_1_1 vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XSTH_P11HN th_p_0_3 vctrim1 th_p_1_1 vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XSTH_P11HP th_p_0_3 t1n th_p_1_1 vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XSTH_P20LN th_p_1_0 t2n th_p vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XSTH_P20LP th_p_1_0 vctrim2 th_p vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XSTH_P20HN th_p_1_1 vctrim2 th_p vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XSTH_P20HP th_p_1_1 t2n th_p vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* th_n select
XSTH_N00LN n18 t0n th_n_0_0 vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XSTH_N00LP n18 vctrim0 th_n_0_0 vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XSTH_N00HN n20 vctrim0 th_n_0_0 vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XSTH_N00HP n20 t0n th_n_0_0 vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XSTH_N01LN n22 t0n th_n_0_1 vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XSTH_N01LP n22 vctrim0 th_n_0_1 vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XSTH_N01HN n24 vctrim0 th_n_0_1 vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XSTH_N01HP n24 t0n th_n_0_1 vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XSTH_N02LN n26 t0n th_n_0_2 vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XSTH_N02LP n26 vctrim0 th_n_0_2 vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XSTH_N02HN n28 vctrim0 th_n_0_2 vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XSTH_N02HP n28 t0n th_n_0_2 vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XSTH_N03LN n30 t0n th_n_0_3 vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XSTH_N03LP n30 vctrim0 th_n_0_3 vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XSTH_N03HN n32 vctrim0 th_n_0_3 vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XSTH_N03HP n32 t0n th_n_0_3 vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XSTH_N10LN th_n_0_0 t1n th_n_1_0 vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XSTH_N10LP th_n_0_0 vctrim1 th_n_1_0 vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XSTH_N10HN th_n_0_1 vctrim1 th_n_1_0 vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XSTH_N10HP th_n_0_1 t1n th_n_1_0 vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XSTH_N11LN th_n_0_2 t1n th_n_1_1 vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XSTH_N11LP th_n_0_2 vctrim1 th_n_1_1 vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XSTH_N11HN th_n_0_3 vctrim1 th_n_1_1 vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XSTH_N11HP th_n_0_3 t1n th_n_1_1 vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XSTH_N20LN th_n_1_0 t2n th_n vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XSTH_N20LP th_n_1_0 vctrim2 th_n vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XSTH_N20HN th_n_1_1 vctrim2 th_n vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XSTH_N20HP th_n_1_1 t2n th_n vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* tho_p select
XSTHO_P00LN p27 t0n tho_p_0_0 vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XSTHO_P00LP p27 vctrim0 tho_p_0_0 vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XSTHO_P00HN p29 vctrim0 tho_p_0_0 vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XSTHO_P00HP p29 t0n tho_p_0_0 vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XSTHO_P01LN p31 t0n tho_p_0_1 vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XSTHO_P01LP p31 vctrim0 tho_p_0_1 vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XSTHO_P01HN p33 vctrim0 tho_p_0_1 vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XSTHO_P01HP p33 t0n tho_p_0_1 vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XSTHO_P02LN p35 t0n tho_p_0_2 vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XSTHO_P02LP p35 vctrim0 tho_p_0_2 vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XSTHO_P02HN p37 vctrim0 tho_p_0_2 vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XSTHO_P02HP p37 t0n tho_p_0_2 vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XSTHO_P03LN p39 t0n tho_p_0_3 vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XSTHO_P03LP p39 vctrim0 tho_p_0_3 vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XSTHO_P03HN top vctrim0 tho_p_0_3 vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XSTHO_P03HP top t0n tho_p_0_3 vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XSTHO_P10LN tho_p_0_0 t1n tho_p_1_0 vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XSTHO_P10LP tho_p_0_0 vctrim1 tho_p_1_0 vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XSTHO_P10HN tho_p_0_1 vctrim1 tho_p_1_0 vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XSTHO_P10HP tho_p_0_1 t1n tho_p_1_0 vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XSTHO_P11LN tho_p_0_2 t1n tho_p_1_1 vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XSTHO_P11LP tho_p_0_2 vctrim1 tho_p_1_1 vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XSTHO_P11HN tho_p_0_3 vctrim1 tho_p_1_1 vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XSTHO_P11HP tho_p_0_3 t1n tho_p_1_1 vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XSTHO_P20LN tho_p_1_0 t2n tho_p vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XSTHO_P20LP tho_p_1_0 vctrim2 tho_p vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XSTHO_P20HN tho_p_1_1 vctrim2 tho_p vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XSTHO_P20HP tho_p_1_1 t2n tho_p vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* tho_n select
XSTHO_N00LN n27 t0n tho_n_0_0 vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XSTHO_N00LP n27 vctrim0 tho_n_0_0 vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XSTHO_N00HN n29 vctrim0 tho_n_0_0 vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XSTHO_N00HP n29 t0n tho_n_0_0 vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XSTHO_N01LN n31 t0n tho_n_0_1 vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XSTHO_N01LP n31 vctrim0 tho_n_0_1 vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XSTHO_N01HN n33 vctrim0 tho_n_0_1 vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XSTHO_N01HP n33 t0n tho_n_0_1 vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XSTHO_N02LN n35 t0n tho_n_0_2 vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XSTHO_N02LP n35 vctrim0 tho_n_0_2 vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XSTHO_N02HN n37 vctrim0 tho_n_0_2 vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XSTHO_N02HP n37 t0n tho_n_0_2 vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XSTHO_N03LN n39 t0n tho_n_0_3 vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XSTHO_N03LP n39 vctrim0 tho_n_0_3 vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XSTHO_N03HN bot vctrim0 tho_n_0_3 vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XSTHO_N03HP bot t0n tho_n_0_3 vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XSTHO_N10LN tho_n_0_0 t1n tho_n_1_0 vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XSTHO_N10LP tho_n_0_0 vctrim1 tho_n_1_0 vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XSTHO_N10HN tho_n_0_1 vctrim1 tho_n_1_0 vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XSTHO_N10HP tho_n_0_1 t1n tho_n_1_0 vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XSTHO_N11LN tho_n_0_2 t1n tho_n_1_1 vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XSTHO_N11LP tho_n_0_2 vctrim1 tho_n_1_1 vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XSTHO_N11HN tho_n_0_3 vctrim1 tho_n_1_1 vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XSTHO_N11HP tho_n_0_3 t1n tho_n_1_1 vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XSTHO_N20LN tho_n_1_0 t2n tho_n vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XSTHO_N20LP tho_n_1_0 vctrim2 tho_n vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XSTHO_N20HN tho_n_1_1 vctrim2 tho_n vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XSTHO_N20HP tho_n_1_1 t2n tho_n vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* decoupling against comparator kickback
XCTH_P th_p vss cap_cmim w=18u l=18u
XCTH_N th_n vss cap_cmim w=18u l=18u
XCTHO_P tho_p vss cap_cmim w=18u l=18u
XCTHO_N tho_n vss cap_cmim w=18u l=18u
XCVCM vcm vss cap_cmim w=18u l=18u

* wire loads
CWTOP top vss 5f
CWBOT bot vss 5f
CWRS rs vss 5f
CWPD pd vss 5f
.ends vcgen
