isolation bench, 50 ohm ports at the cell-side combiner ports

.include circuits/bias_ref.spice
.include circuits/detector.spice

* supply through bond wire
vcc    vcc_pad 0       {vdd}
rbond  vcc_pad vcc_b   0.2
lbond  vcc_b   vcc     1n

* enables
vena   ena_src 0       {vddd}
rena   ena_src ena     1k
venb   enb_src 0       {vddd}
renb   enb_src enb     1k

* core, inductors, reference and detector as in pa_driver, inputs terminated
xcore  in in out_a out_b common rfout ena enb nbias vcc 0  pa_core
xind   out_a out_b common vcc 0                      output_inductors
xref   nbias vcc 0                                   bias_ref
xdet   rfout nbias det vcc 0                         detector
rin    in      0       50
rout   rfout   0       50

* ports at out_a and out_b through bench blocking capacitors
vport1 port_a  0       dc 0 ac 1 portnum 1 z0 50
cblka  port_a  out_a   100p
vport2 port_b  0       dc 0 ac 0 portnum 2 z0 50
cblkb  port_b  out_b   100p

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option reltol=1e-4
sp lin 101 4.5e9 5.5e9
wrdata iso.dat s_1_1 s_1_2 s_2_1 s_2_2
.endc
.end
