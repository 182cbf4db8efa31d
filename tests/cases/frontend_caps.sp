* frontend_caps.sp  Capacitor groups of a front end, for the ratio reader
.subckt sc_frontend vdda vssa vbp vbe dvbe inn out vcm s1 s1_b
XCA1 top_a bot_a cap_cmim w=4u l=4u
XCA2 top_a bot_a cap_cmim w=4u l=4u
XCA3 top_a bot_a cap_cmim w=4u l=4u
XCB1 top_b bot_b cap_cmim w=4u l=4u
XCI1 out inn cap_cmim w=4u l=4u
XCI2 inn out cap_cmim w=4u l=4u
XCI3 inn out cap_cmim w=4u
+ l=4u
XCI4 inn out cap_cmim w=4u l=4u
XCI5 inn out cap_cmim w=4u l=4u
XCI6 inn out cap_cmim w=4u l=4u
XCV1 vcm vssa cap_cmim w=20u l=20u
XS1 top_a vcm s1 s1_b tgate
.ends sc_frontend
