* ports: a test macro in the form of spice/aub_sar.spice
* Ports:
*   vinp vinn      differential input, common mode vcm
*   vcm            0.55 V (bench); ibias 10 uA in (bench)
*   clk            14 MHz clock; rst_n active-low reset; test, tc1..tc0 test mode and its code
*   d1..d0 valid   result, valid flag
*   vdda vssa      analog supply and ground
.subckt macro vinp vinn vcm ibias clk rst_n test tc1 tc0
+ d1 d0 valid vdda vssa
R1 vinp vinn 1k
.ends
