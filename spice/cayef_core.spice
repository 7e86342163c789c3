* ------------------------------------------------------------------------------
* cayef_core.spice   DQEFM core: bias, OTAs, array, quantizer, clocks
* ------------------------------------------------------------------------------

.subckt cayef_core clk en clk_en shr inp inn refp refn trim3 trim2 trim1 trim0
+ y2 y1 y0 vdd vss

* bias
Xbias en ib1 ib2 vdd vss cayef_bias

* V stage and E stage
Xota1 s1n s1p vop von ib1 vcm p1 p1_b p2 p2_b shr vdd vss cayef_ota
Xota2 s2n s2p eop eon ib2 vcm p1 p1_b p2 p2_b shr vdd vss cayef_ota

* autozero loads
Xdamp1 vop von rst1 vdd vss cayef_damper
Xdamp2 eop eon rst2 vdd vss cayef_damper

* capacitor array
Xarray inp inn s1p s1n vop von s2p s2n eop eon refp refn
+ dhp0 dhp1 dhp2 dhp3 dhp4 dhp5 dhp6 dlp0 dlp1 dlp2 dlp3 dlp4 dlp5 dlp6
+ dhn0 dhn1 dhn2 dhn3 dhn4 dhn5 dhn6 dln0 dln1 dln2 dln3 dln4 dln5 dln6
+ rst1 rst1_b rst2 rst2_b p1 p1_b p2 p2_b sat sat_b sas sas_b sad sad_b
+ sbt sbt_b sbs sbs_b sbd sbd_b trim3 trim2 trim1 trim0 vdd vss cayef_array

* quantizer and DAC drivers
Xquant ckcmp ckreg p1d en refp refn vop von
+ dhp0 dhp1 dhp2 dhp3 dhp4 dhp5 dhp6 dlp0 dlp1 dlp2 dlp3 dlp4 dlp5 dlp6
+ dhn0 dhn1 dhn2 dhn3 dhn4 dhn5 dhn6 dln0 dln1 dln2 dln3 dln4 dln5 dln6
+ y2 y1 y0 vcm vdd vss cayef_quantizer

* phases
Xclocks clk clk_en shr rst1 rst1_b rst2 rst2_b p1 p1_b p2 p2_b p1d
+ sat sat_b sas sas_b sad sad_b sbt sbt_b sbs sbs_b sbd sbd_b ckcmp ckreg
+ vdd vss cayef_clockgen

.ends cayef_core
