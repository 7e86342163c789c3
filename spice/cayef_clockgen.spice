* ------------------------------------------------------------------------------
* cayef_clockgen.spice   Non-overlapping phases, bank parity and drivers
* ------------------------------------------------------------------------------

.subckt cayef_clockgen clk en shr rst1 rst1_b rst2 rst2_b p1 p1_b p2 p2_b p1d
+ sat sat_b sas sas_b sad sad_b sbt sbt_b sbs sbs_b sbd sbd_b ckcmp ckreg
+ vdd vss

* input buffers
XCLKN clk   vss vss vdd vdd clk_n sky130_fd_sc_hd__inv_1
XCLKP clk_n vss vss vdd vdd clk_p sky130_fd_sc_hd__inv_1
XENB  en    vss vss vdd vdd en_b  sky130_fd_sc_hd__inv_1

* ==============================================================================
* Non-overlap core
* ==============================================================================

* Each phase starts only once the other delayed phase has fallen at the driver
* output, so the gap holds whatever the load on p1 and p2.
XRAW1 clk_n p2 en_b vss vss vdd vdd raw1 sky130_fd_sc_hd__nor3_1
XRAW2 clk_p p1 en_b vss vss vdd vdd raw2 sky130_fd_sc_hd__nor3_1

* early phases, buf_2 for six gate loads, behind one buf_1 that sets the gap
XGAP1   raw1  vss vss vdd vdd gap1   sky130_fd_sc_hd__buf_1
XGAP2   raw2  vss vss vdd vdd gap2   sky130_fd_sc_hd__buf_1
XEARLY1 gap1  vss vss vdd vdd early1 sky130_fd_sc_hd__buf_2
XEARLY2 gap2  vss vss vdd vdd early2 sky130_fd_sc_hd__buf_2

* Delayed phases. The long-channel delay gate holds the early-edge lead
* between 0.27 ns and 0.39 ns over the corners, where a chain of short-channel
* stages would nearly double from ff_hot to ss_cold.
XLATE1 early1 vss vss vdd vdd late1 sky130_fd_sc_hd__dlygate4sd3_1
XLATE2 early2 vss vss vdd vdd late2 sky130_fd_sc_hd__dlygate4sd3_1

* ==============================================================================
* Even and odd banks
* ==============================================================================

* parity toggles as phase 2 starts and is copied as phase 1 starts
XPAR  early2 parity_b en vss vss vdd vdd parity sky130_fd_sc_hd__dfrtp_1
XPARB parity vss vss vdd vdd parity_b sky130_fd_sc_hd__inv_1
XHOLD early1 parity en vss vss vdd vdd held sky130_fd_sc_hd__dfrtp_1
XHOLDB held vss vss vdd vdd held_b sky130_fd_sc_hd__inv_1

* bank selects
XSATL early1 parity   late2 held_b vss vss vdd vdd sat_l sky130_fd_sc_hd__a22o_1
XSASL late1  parity   vss vss vdd vdd sas_l sky130_fd_sc_hd__and2_1
XSADL late2  held_b   vss vss vdd vdd sad_l sky130_fd_sc_hd__and2_1
XSBTL early1 parity_b late2 held   vss vss vdd vdd sbt_l sky130_fd_sc_hd__a22o_1
XSBSL late1  parity_b vss vss vdd vdd sbs_l sky130_fd_sc_hd__and2_1
XSBDL late2  held     vss vss vdd vdd sbd_l sky130_fd_sc_hd__and2_1

* ==============================================================================
* Phase logic
* ==============================================================================

XRST1L early1 shr vss vss vdd vdd rst1_l sky130_fd_sc_hd__or2_1
XRST2L early2 shr vss vss vdd vdd rst2_l sky130_fd_sc_hd__or2_1
XP1L   late1  en  vss vss vdd vdd p1_l   sky130_fd_sc_hd__and2_1
XP2L   late2  en  vss vss vdd vdd p2_l   sky130_fd_sc_hd__and2_1

* DAC enable, about 1 ns after p1 rises and falling with it
XDAC1 late1     vss vss vdd vdd dac_dly1 sky130_fd_sc_hd__dlygate4sd3_1
XDAC2 dac_dly1  vss vss vdd vdd dac_dly2 sky130_fd_sc_hd__dlygate4sd3_1
XDAC3 dac_dly2  vss vss vdd vdd dac_dly3 sky130_fd_sc_hd__dlygate4sd3_1
XP1DL late1 dac_dly3 vss vss vdd vdd p1d_l sky130_fd_sc_hd__and2_1

* Comparators fire once the V sample on CV is frozen, so the clock is taken
* from the rst2 line itself. They rest while disabled or in S/H reset.
XCMPL rst2 en_b vss vss vdd vdd ckcmp_l sky130_fd_sc_hd__nor2_1

* ==============================================================================
* Drivers
* ==============================================================================

* Loads are lvt switch gates, the nfet on the true line and the pfet on the
* complement, about 4.7 fF and 3.3 fF per um. Each complement is one stage
* ahead of its true line.

* p1 and p2, 30 um and 20 um of switches plus OTA CMFB and 200 um of wire
XP1   p1_l vss vss vdd vdd p1   sky130_fd_sc_hd__buf_4
XP1B  p1_l vss vss vdd vdd p1_b sky130_fd_sc_hd__inv_4
XP2   p2_l vss vss vdd vdd p2   sky130_fd_sc_hd__buf_4
XP2B  p2_l vss vss vdd vdd p2_b sky130_fd_sc_hd__inv_4

* autozero, 14 um and 12 um
XRST1  rst1_l vss vss vdd vdd rst1   sky130_fd_sc_hd__buf_2
XRST1B rst1_l vss vss vdd vdd rst1_b sky130_fd_sc_hd__inv_2
XRST2  rst2_l vss vss vdd vdd rst2   sky130_fd_sc_hd__buf_2
XRST2B rst2_l vss vss vdd vdd rst2_b sky130_fd_sc_hd__inv_2

* bank top and sampling, 6 um each
XSAT  sat_l vss vss vdd vdd sat   sky130_fd_sc_hd__buf_2
XSATB sat_l vss vss vdd vdd sat_b sky130_fd_sc_hd__inv_2
XSAS  sas_l vss vss vdd vdd sas   sky130_fd_sc_hd__buf_2
XSASB sas_l vss vss vdd vdd sas_b sky130_fd_sc_hd__inv_2
XSBT  sbt_l vss vss vdd vdd sbt   sky130_fd_sc_hd__buf_2
XSBTB sbt_l vss vss vdd vdd sbt_b sky130_fd_sc_hd__inv_2
XSBS  sbs_l vss vss vdd vdd sbs   sky130_fd_sc_hd__buf_2
XSBSB sbs_l vss vss vdd vdd sbs_b sky130_fd_sc_hd__inv_2

* bank short, 2 um each
XSAD  sad_l vss vss vdd vdd sad   sky130_fd_sc_hd__buf_1
XSADB sad_l vss vss vdd vdd sad_b sky130_fd_sc_hd__inv_1
XSBD  sbd_l vss vss vdd vdd sbd   sky130_fd_sc_hd__buf_1
XSBDB sbd_l vss vss vdd vdd sbd_b sky130_fd_sc_hd__inv_1

* DAC gating in the quantizer, comparator clocks and output register
XP1D   p1d_l   vss vss vdd vdd p1d   sky130_fd_sc_hd__buf_2
XCKCMP ckcmp_l vss vss vdd vdd ckcmp sky130_fd_sc_hd__buf_4
XCKREG early1  vss vss vdd vdd ckreg sky130_fd_sc_hd__clkinv_2

.ends cayef_clockgen
