* encoder: top level, connects the leaf cells

.subckt encoder inp inn iref rst vctrim2 vctrim1 vctrim0 rztrim1 rztrim0 gmos5 gmos4 gmos3 gmos2 gmos1 gmos0 inc dec vdd vss

* bias and references
xbias ib_gm ib_cmp1 ib_cmp2 ib_cmp3 ib_cmp4 vdd vss bias
xvcgen iref th_p th_n tho_p tho_n vcm vctrim2 vctrim1 vctrim0 vdd vss vcgen

* chopper and integrator
xchop inp inn gin_p gin_n s sb vdd vss chopper
xint gin_p gin_n outp outn vcm ib_gm iref rst rztrim1 rztrim0 gmos5 gmos4 gmos3 gmos2 gmos1 gmos0 vdd vss integrator

* main and overflow comparators
xcmp1 outp outn th_p th_n c1 ib_cmp1 vdd vss comparator
xcmp2 outn outp th_p th_n c2 ib_cmp2 vdd vss comparator
xcmp3 outp outn tho_p tho_n o1 ib_cmp3 vdd vss comparator
xcmp4 outn outp tho_p tho_n o2 ib_cmp4 vdd vss comparator

* logic and token outputs
xtog c1 c2 o1 o2 rst s sb sd sdb p n vdd vss toggle
xrout p n sd sdb inc_raw dec_raw vdd vss router
xshinc inc_raw inc vdd vss shaper
xshdec dec_raw dec vdd vss shaper

* wire loads between blocks
CWGP gin_p vss 10f
CWGN gin_n vss 10f
CWOP outp  vss 15f
CWON outn  vss 15f
CWC1 c1    vss 5f
CWC2 c2    vss 5f
CWO1 o1    vss 5f
CWO2 o2    vss 5f
CWS  s     vss 10f
CWSB sb    vss 10f

.ends encoder
