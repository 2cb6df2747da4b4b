Bank share of a known network

.lib cornerCAP.lib cap_typ

* the bank share's names, around a resistive bank of BANK_OHM
.subckt known_input rfin rfb vss
rterm rfin vss 55
xcblock rfin rfb cap_cmim w=20u l=20u
.ends known_input

.subckt known_split rfin
xinput rfin rfb 0 known_input
rbank rfb 0 BANK_OHM
.ends known_split

.subckt known_top rfin
xsplit rfin known_split
.ends known_top

vport1 rfin 0 dc 0 ac 1 portnum 1 z0 50
vport2 rfout 0 dc 0 ac 1 portnum 2 z0 50
rout rfout 0 50
xdut rfin known_top

.control
set num_threads=1
op
.endc

.include ROOT/benches/bank_share.inc
.end
