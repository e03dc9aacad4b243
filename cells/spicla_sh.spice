.subckt spicla_sh VDD VSS inp inn outp outn vcm iref clk trim0 trim1 trim2
Xbias VDD VSS iref vbn vbp vbcm spicla_bias
Xclk VDD VSS clk p1 p1b p1a p1ab p2 p2b spicla_clkgen
Xsh VDD VSS inp inn sump sumn outp outn p1 p1b p1a p1ab p2 p2b spicla_sampler
* outp = +A (inp - inn): sump (CHp's right plate) is the OTA's inn
Xota VDD VSS sumn sump outp outn vbn vbp cmfb vcm trim0 trim1 trim2 spicla_ota
Xcm VDD VSS outp outn vcm vbcm cmfb p1 p1b p2 p2b spicla_cmfb
.ends spicla_sh
