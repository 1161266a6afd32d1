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
* The cross-connection stays inside the cell. Half B's gates rise to a
* contacted poly bar under the tp rail (li1, met1 and met2) along the top
* edge, half A's drain strips join that rail in li1 and met1, and the tn rail
* along the bottom edge is its mirror image. Dummy poly fingers at both ends
* stand off the diffusion and are tied to vss, so they form no device.
*
* Magic's extraction of the drawn cell gives 6.5 fF between tp and tn,
* 13.1 fF from each of tp and tn to vss and 22.1 fF from each to tail. The
* benches simulate the extracted core, which carries them.
.subckt acavco_pair tp tn tail vss

* HALF A, drain tp
XMA tp tn tail vss sky130_fd_pr__nfet_01v8 w=100.8 l=0.15 nf=36 ad=14.616 as=15.022 pd=111.24 ps=114.33 ; 12.6 mS at 1 mA and ss_hot, loop gain 3 at the band bottom

* HALF B, drain tn
XMB tn tp tail vss sky130_fd_pr__nfet_01v8 w=100.8 l=0.15 nf=36 ad=14.616 as=15.022 pd=111.24 ps=114.33 ; mirror of half A

.ends acavco_pair
