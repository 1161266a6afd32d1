* Merged common-centroid cross-coupled pair after "A Low-Parasitic and
* Common-Centroid Cross-Coupled CMOS Transistor Structure for High-Frequency
* VCO Design", Section II. One 72-finger device is split into two halves of
* 18 two-finger units each, placed ABBA. The two fingers of a unit share one
* drain strip, and every unit boundary, half to half included, is a source
* strip shared by its neighbours, so the cell has 37 source and 36 drain
* strips.
*
* Strips are 0.29 um long (contacted diffusion) and 2.8 um wide, perimeter
* counted on all four sides. Per half this gives 18 drain strips
* (ad 14.616, pd 111.24) and half of the 37 source strips (as 15.022,
* ps 114.33).
*
* The cross-connection stays inside the cell in li1 and met1. Its wire
* coupling between tp and tn is estimated at 4 fF (two met1 rails about
* 31 um long at minimum spacing, plus the li1 straps of the 36 units), which
* the top level carries as a wire-load estimate until extraction.
.subckt acavco_pair tp tn tail vss

* HALF A, drain tp
XMA tp tn tail vss sky130_fd_pr__nfet_01v8 w=100.8 l=0.15 nf=36 ad=14.616 as=15.022 pd=111.24 ps=114.33 ; 12.6 mS at 1 mA and ss_hot, loop gain 3 at the band bottom

* HALF B, drain tn
XMB tn tp tail vss sky130_fd_pr__nfet_01v8 w=100.8 l=0.15 nf=36 ad=14.616 as=15.022 pd=111.24 ps=114.33 ; mirror of half A

.ends acavco_pair
