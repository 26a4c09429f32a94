# chopper: four crossed transmission gates in one row

source [file join [file dirname [info script]] row_cell.tcl]

load chopper -silent

# devices
set x 0
set x [tap n $x vdd]
set x [mos XMPA pmos 16 0.13 4 $x outp inp sb]
set x [mos XMPB pmos 16 0.13 4 $x outn inn sb]
set x [mos XMPC pmos 16 0.13 4 $x outp inn s]
set x [mos XMPD pmos 16 0.13 4 $x outn inp s]
set x [well 0 $x 4]
set x [tap p $x vss]
set x [mos XMNA nmos 4 0.13 2 $x outp inp s]
set x [mos XMNB nmos 4 0.13 2 $x outn inn s]
set x [mos XMNC nmos 4 0.13 2 $x outp inn sb]
set x [mos XMND nmos 4 0.13 2 $x outn inp sb]

# wiring
channel up 5.3 {vdd inp outp outn inn vss}
channel down -1.0 {s sb}
jumps
tracks {inp inn outp outn s sb vdd vss}

select top cell
file mkdir build/layout
gds write build/layout/chopper.gds
quit -noprompt
