* ------------------------------------------------------------------------------
* cayef_array_wires.spice   Estimated wire loads of the array
* ------------------------------------------------------------------------------

.subckt cayef_array_wires s1p s1n s2p s2n vop von eop eon inp inn refp refn
+ rst1 rst1_b rst2 rst2_b p1 p1_b p2 p2_b sat sat_b sas sas_b sad sad_b
+ sbt sbt_b sbs sbs_b sbd sbd_b vss

* The estimate assumes a common-centroid grid of about 180 units (142 loop
* units and a dummy ring) at a 6 um pitch, about 85 um x 80 um, with the
* 76 trim units in a strip along one edge and the switches in a row along
* another. Routing is taken at 0.1 fF/um, or 0.15 fF/um where a line runs
* between grounded shields.
*
* The estimate loads the ports of cayef_array only, so that the array itself
* holds kit devices alone and its extraction can replace it. The inner
* bottom-plate nets (about 16 fF each, 26 fF on C2E) and the bank tops and
* bridge nodes carry no estimate until the layout is extracted.

* ==============================================================================
* Summing nodes
* ==============================================================================

* met4 straps over 41 top plates, 350 um shielded
CS1P s1p vss 50f
CS1N s1n vss 50f

* 23 top plates, 170 um shielded
CS2P s2p vss 25f
CS2N s2n vss 25f

* ==============================================================================
* Stage outputs and inputs
* ==============================================================================

* Cf1 bottom plates, 150 um to OTA1 and the CV switches
CVOP vop vss 23f
CVON von vss 23f

* Cf2 bottom plates, 300 um shielded to the C2E, bank and trim switches
CEOP eop vss 53f
CEON eon vss 53f

* pins to the Cx switches, 100 um
CINP inp vss 10f
CINN inn vss 10f

* along the 14 reference switches, 150 um
CREFP refp vss 15f
CREFN refn vss 15f

* ==============================================================================
* Clock lines
* ==============================================================================

* along the whole switch row and back to the clock generator, 200 um
CP1  p1   vss 20f
CP1B p1_b vss 20f
CP2  p2   vss 20f
CP2B p2_b vss 20f

* autozero switches next to each OTA, 100 um
CR1  rst1   vss 10f
CR1B rst1_b vss 10f
CR2  rst2   vss 10f
CR2B rst2_b vss 10f

* bank switches, 60 um
CSAT  sat   vss 6f
CSATB sat_b vss 6f
CSAS  sas   vss 6f
CSASB sas_b vss 6f
CSAD  sad   vss 6f
CSADB sad_b vss 6f
CSBT  sbt   vss 6f
CSBTB sbt_b vss 6f
CSBS  sbs   vss 6f
CSBSB sbs_b vss 6f
CSBD  sbd   vss 6f
CSBDB sbd_b vss 6f

* ==============================================================================
* Couplings
* ==============================================================================

* The E lines are shielded, and what remains comes from the via landings where
* they pass under the s1 straps, about 0.02 fF each. The same-side line passes
* three times and the crossed line twice, which lowers b by about 0.01 %.
CKE1 eop s1p 0.06f
CKE2 eon s1p 0.04f
CKE3 eon s1n 0.06f
CKE4 eop s1n 0.04f

* V lines onto the E-stage summing node, the same way
CKV1 vop s2p 0.06f
CKV2 von s2p 0.04f
CKV3 von s2n 0.06f
CKV4 vop s2n 0.04f

* p1 and p2 under the s1 straps, equal on both sides
CKP1 p1 s1p 0.1f
CKP2 p1 s1n 0.1f
CKP3 p2 s1p 0.1f
CKP4 p2 s1n 0.1f

* the two summing straps run side by side
CKS1 s1p s1n 2f
CKS2 s2p s2n 1f

.ends cayef_array_wires
