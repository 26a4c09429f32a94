* gmos: the transconductor's offset current and the current of each gmos bit, outputs held at vcm

* supplies, reference and static pins
vdd vdd 0 {vdd}
iref vdd iref 10u
vlo lo 0 0
vhi hi 0 {vdd}

* bias cell and vcgen at vctrim code 3, as in the encoder
xbias ib_gm ib_cmp1 ib_cmp2 ib_cmp3 ib_cmp4 vdd 0 bias
xvcgen iref th_p th_n tho_p tho_n vcm lo hi hi vdd 0 vcgen

* input at its common mode through 50 ohm, chopper straight, rztrim code 1
vinp inpsrc 0 0.8
vinn innsrc 0 0.8
rinp inpsrc inp 50
rinn innsrc inn 50
xchop inp inn gin_p gin_n hi lo vdd 0 chopper
xint gin_p gin_n outp outn vcm ib_gm iref lo lo hi g5 g4 g3 g2 g1 g0 vdd 0 integrator
vg5 g5 0 0
vg4 g4 0 0
vg3 g3 0 0
vg2 g2 0 0
vg1 g1 0 0
vg0 g0 0 0

* outputs held on a copy of vcm
ehold hold 0 vcm 0 1
voutp outp hold 0
voutn outn hold 0

* The held current into outp less that into outn, halved, is the current that moves u. Each bit
* is run alone with the sign bit low, where the DAC sinks from outp; the bench prints the raw
* currents and the offset is taken off outside.
* The offset currents are nA against 26 uA per output, so the solution must be exact far below
* the encoder's tolerances.
.option reltol=1e-6 abstol=1e-14
.csparam supply={vdd}
.control
set num_threads=1
op
let current = 1e9 * (i(voutp) - i(voutn)) / 2
echo "offset_na = $&current"
alter vg0 dc = $&supply
op
let current = 1e9 * (i(voutp) - i(voutn)) / 2
echo "with_bit0_na = $&current"
alter vg0 dc = 0
alter vg1 dc = $&supply
op
let current = 1e9 * (i(voutp) - i(voutn)) / 2
echo "with_bit1_na = $&current"
alter vg1 dc = 0
alter vg2 dc = $&supply
op
let current = 1e9 * (i(voutp) - i(voutn)) / 2
echo "with_bit2_na = $&current"
alter vg2 dc = 0
alter vg3 dc = $&supply
op
let current = 1e9 * (i(voutp) - i(voutn)) / 2
echo "with_bit3_na = $&current"
alter vg3 dc = 0
alter vg4 dc = $&supply
op
let current = 1e9 * (i(voutp) - i(voutn)) / 2
echo "with_bit4_na = $&current"
alter vg4 dc = 0
.endc
.end
