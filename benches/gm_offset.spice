* gm offset: gmos searched at 27 C and 1.2 V, then held, and the integrator's output offset at the corner

* supplies, reference and static pins
vdd vdd 0 {vdd}
iref vdd iref 10u
vlo lo 0 0
vhi hi 0 {vdd}

* bias cell and vcgen at vctrim code 3, as in the encoder
xbias ib_gm ib_cmp1 ib_cmp2 ib_cmp3 ib_cmp4 vdd 0 bias
xvcgen iref th_p th_n tho_p tho_n vcm lo hi hi vdd 0 vcgen

* zero input at the common mode through 50 ohm, chopper straight, rztrim code 1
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

* the four comparators as the outputs' load
xcmp1 outp outn th_p th_n c1 ib_cmp1 vdd 0 comparator
xcmp2 outn outp th_p th_n c2 ib_cmp2 vdd 0 comparator
xcmp3 outp outn tho_p tho_n o1 ib_cmp3 vdd 0 comparator
xcmp4 outn outp tho_p tho_n o2 ib_cmp4 vdd 0 comparator

* Outputs held on a copy of vcm, with vdp and vdn to step u. An open-loop operating point with
* outputs free failed to converge for some samples at slow_cold, so the free output offset is
* taken as the held offset current over the differential output conductance.
ehold hold 0 vcm 0 1
vdp hp hold 0
vdn hn hold 0
voutp outp hp 0
voutn outn hn 0

* the corner's temperature as a node, so the deck can return to it after the search
btemp corner_temp 0 v = temper
rtemp corner_temp 0 1meg

* The offset currents are nA against 26 uA per output, so the solution must be exact far below
* the encoder's tolerances.
.option reltol=1e-6 abstol=1e-14
.csparam supply={vdd}
.control
set num_threads=1

* Each op starts a new plot, so figures that must outlive one are kept as variables.
* corner conditions first, for the temperature and the threshold
op
let value = v(corner_temp)
set temp_corner = $&value
let value = 1000 * (v(th_p) - v(th_n)) / 2
set vc_mv = $&value

* search at 27 C and 1.2 V, outputs held: the offset current and each magnitude bit's current
option temp = 27
alter vdd dc = 1.2
alter vhi dc = 1.2
op
let value = 1e9 * (i(voutp) - i(voutn)) / 2
set offset = $&value
alter vg0 dc = 1.2
op
let value = 1e9 * (i(voutp) - i(voutn)) / 2 - $offset
set bit0 = $&value
alter vg0 dc = 0
alter vg1 dc = 1.2
op
let value = 1e9 * (i(voutp) - i(voutn)) / 2 - $offset
set bit1 = $&value
alter vg1 dc = 0
alter vg2 dc = 1.2
op
let value = 1e9 * (i(voutp) - i(voutn)) / 2 - $offset
set bit2 = $&value
alter vg2 dc = 0
alter vg3 dc = 1.2
op
let value = 1e9 * (i(voutp) - i(voutn)) / 2 - $offset
set bit3 = $&value
alter vg3 dc = 0
alter vg4 dc = 1.2
op
let value = 1e9 * (i(voutp) - i(voutn)) / 2 - $offset
set bit4 = $&value
alter vg4 dc = 0

* Every sign and magnitude from the measured bit currents (nA), the smallest residual kept. The
* sign bit low adds the bit currents and high subtracts them.
let bits = vector(5)
let bits[0] = $bit0
let bits[1] = $bit1
let bits[2] = $bit2
let bits[3] = $bit3
let bits[4] = $bit4
let best = 0
let best_error = abs($offset)
let magnitude = 1
while magnitude < 32
  let current = 0
  let bit = 0
  while bit < 5
    let weight = 2 ^ bit
    let current = current + (floor(magnitude / weight) - 2 * floor(magnitude / (2 * weight))) * bits[bit]
    let bit = bit + 1
  end
  if abs($offset + current) < best_error
    let best = magnitude
    let best_error = abs($offset + current)
  end
  if abs($offset - current) < best_error
    let best = magnitude + 32
    let best_error = abs($offset - current)
  end
  let magnitude = magnitude + 1
end
echo "gmos_code = $&best"
let level = supply * (floor(best / 1) - 2 * floor(best / 2))
set level0 = $&level
let level = supply * (floor(best / 2) - 2 * floor(best / 4))
set level1 = $&level
let level = supply * (floor(best / 4) - 2 * floor(best / 8))
set level2 = $&level
let level = supply * (floor(best / 8) - 2 * floor(best / 16))
set level3 = $&level
let level = supply * (floor(best / 16) - 2 * floor(best / 32))
set level4 = $&level
let level = supply * (floor(best / 32) - 2 * floor(best / 64))
set level5 = $&level

* the code held at the corner's own temperature and supply
alter vg0 dc = $level0
alter vg1 dc = $level1
alter vg2 dc = $level2
alter vg3 dc = $level3
alter vg4 dc = $level4
alter vg5 dc = $level5
option temp = $temp_corner
alter vdd dc = $&supply
alter vhi dc = $&supply
op
let value = (i(voutp) - i(voutn)) / 2
set residual = $&value
alter vdp dc = 10m
alter vdn dc = -10m
op
let conductance = ($residual - (i(voutp) - i(voutn)) / 2) / 10m
let u_mv = 1000 * $residual / conductance
let u_over_vc = abs(u_mv) / $vc_mv
echo "search_offset_na = $offset"
echo "u_offset_mv = $&u_mv"
echo "vc_mv = $vc_mv"
echo "u_over_vc = $&u_over_vc"
.endc
.end
