# router: token steering by sd, AOI22 and inverter a channel

source [file join [file dirname [info script]] row_cell.tcl]

load router -silent

# devices
set x 0
set x [tap n $x vdd]
set x [mos XMPI1 pmos 2 0.13 1 $x im1 vdd p]
set x [mos XMPI2 pmos 2 0.13 1 $x im1 vdd sd]
set x [mos XMPI3 pmos 2 0.13 1 $x incb im1 n]
set x [mos XMPI4 pmos 2 0.13 1 $x incb im1 sdb]
set x [mos XMPI5 pmos 2 0.13 1 $x inc vdd incb]
set x [mos XMPD1 pmos 2 0.13 1 $x dm1 vdd p]
set x [mos XMPD2 pmos 2 0.13 1 $x dm1 vdd sdb]
set x [mos XMPD3 pmos 2 0.13 1 $x decb dm1 n]
set x [mos XMPD4 pmos 2 0.13 1 $x decb dm1 sd]
set x [mos XMPD5 pmos 2 0.13 1 $x dec vdd decb]
set x [well 0 $x 2]
set x [tap p $x vss]
set x [mos XMNI1 nmos 1 0.13 1 $x incb im2 p]
set x [mos XMNI2 nmos 1 0.13 1 $x im2 vss sd]
set x [mos XMNI3 nmos 1 0.13 1 $x incb im3 n]
set x [mos XMNI4 nmos 1 0.13 1 $x im3 vss sdb]
set x [mos XMNI5 nmos 1 0.13 1 $x inc vss incb]
set x [mos XMND1 nmos 1 0.13 1 $x decb dm2 p]
set x [mos XMND2 nmos 1 0.13 1 $x dm2 vss sdb]
set x [mos XMND3 nmos 1 0.13 1 $x decb dm3 n]
set x [mos XMND4 nmos 1 0.13 1 $x dm3 vss sd]
set x [mos XMND5 nmos 1 0.13 1 $x dec vss decb]

# wiring
channel up 3.2 {vdd im1 incb inc im2 im3 dm1 decb dec dm2 dm3 vss}
channel down -1.0 {p n sd sdb incb decb}
jumps
tracks {p n sd sdb inc dec vdd vss}

select top cell
file mkdir build/layout
gds write build/layout/router.gds
quit -noprompt
