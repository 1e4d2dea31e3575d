* leaf cells with a range_switch of two 40 um squares

.subckt gm_cell inp inn outp outn
.ends gm_cell

.subckt range_switch p n range vcm en vdd vss
*.iopin p
xmip rangeb range vdd vdd sg13_hv_pmos w=2u l=0.45u ng=1 m=1
xmin rangeb range vss vss sg13_hv_nmos w=1u l=0.45u ng=1 m=1
XMPP p range platep vdd sg13_hv_pmos w=10u l=0.45u ng=2 m=1
XMNP platep rangeb p vss sg13_hv_nmos w=4u l=0.45u ng=1 m=1
xmpn n range platen vdd sg13_hv_pmos w=10u l=0.45u ng=2 m=1
xmnn n rangeb platen vss sg13_hv_nmos w=4u l=0.45u ng=1 m=1
XCA platep platen cap_cmim w=40e-6 l=40e-6 m=1
XCB platen platep cap_cmim w=40e-6 l=40e-6 m=1
xmtp platep rangeb vcm vdd sg13_hv_pmos w=1u l=0.45u ng=1 m=1
xmtn platen rangeb vcm vdd sg13_hv_pmos w=1u l=0.45u ng=1 m=1
.ends range_switch
