* SUPPLIES
vavdd avdd 0 {vdd}
vdvdd dvdd 0 {dvdd}

* CLOCK AND CONTROL
* clk rises at every multiple of the period and falls half a period later
vclk clk_source 0 pulse(0 {dvdd} 0 200p 200p 49.8n 100n)
rclk clk_source clk 50
ven en_source 0 {dvdd}
ren en_source en 50
vpd pd_source 0 0
rpd pd_source pd 50

* REFERENCE
iin avdd iref dc 22u
rshunt avdd iref 100meg

* MACRO WITH ITS DECODER
xbench clk en pd code0 code1 code2 code3 code4 code5 code6 code7 hazard iref outp outn avdd dvdd 0 harness

* NEXT STAGE
cnextp outp 0 1p
cnextn outn 0 1p
