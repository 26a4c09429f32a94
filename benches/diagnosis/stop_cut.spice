* stop cut: the encoder's first microsecond at a 1 ns step, for the timestep failure

* With the cells of commit 1e1fb10 this deck stopped on "timestep too small" at 0.537 us, within
* 30 s. make stop-cut runs it with the kit's typical models in build/stop_cut.
.option method=gear reltol=1e-3 abstol=1e-11 vntol=1e-5
.temp 27
.param vdd=1.2
.include ../../cells/bias.spice
.include ../../cells/chopper.spice
.include ../../cells/comparator.spice
.include ../../cells/integrator.spice
.include ../../cells/router.spice
.include ../../cells/shaper.spice
.include ../../cells/toggle.spice
.include ../../cells/vcgen.spice
.include ../../cells/encoder.spice
.include ../delay_line_input.spice

vdd vdd 0 {vdd}
iref vdd iref 10u
vinp inp_source 0 sin(0.8 0.1 500k 0 0 0)
vinn inn_source 0 sin(0.8 -0.1 500k 0 0 0)
rinp inp_source inp 50
rinn inn_source inn 50
vrst rst 0 pwl(0 {vdd} 0.5u {vdd} 0.5001u 0)
vvctrim2 vctrim2 0 0
vvctrim1 vctrim1 0 {vdd}
vvctrim0 vctrim0 0 {vdd}
vrztrim1 rztrim1 0 0
vrztrim0 rztrim0 0 {vdd}
vgmos5 gmos5 0 0
vgmos4 gmos4 0 0
vgmos3 gmos3 0 0
vgmos2 gmos2 0 0
vgmos1 gmos1 0 0
vgmos0 gmos0 0 0
xdut inp inn iref rst vctrim2 vctrim1 vctrim0 rztrim1 rztrim0 gmos5 gmos4 gmos3 gmos2 gmos1 gmos0 inc dec vdd 0 encoder
xload_inc inc vdd 0 delay_line_input
xload_dec dec vdd 0 delay_line_input

.control
set num_threads=1
save v(inc) v(dec)
tran 1n 1u
rusage all
.endc
.end
