* Merged common-centroid cross-coupled pair after "A Low-Parasitic and
* Common-Centroid Cross-Coupled CMOS Transistor Structure for High-Frequency
* VCO Design", Section II. One 72-finger device is split into two halves of
* 18 two-finger units each. From west to east the units are placed
* ABBA ABBA ABBA ABBA ABBA BAAB BAAB BAAB BAAB. Every group of four is
* centred on its own, so both halves share one centroid, and half A owns the
* west edge unit while half B owns the east one. The two fingers of a unit
* share one drain strip, and every unit boundary, half to half included, is
* a source strip shared by its neighbours, so the active row has 37 source
* and 36 drain strips.
*
* One dummy gate on vss sits on the diffusion at each end. It shares the end
* source strip with the edge unit and has an outer strip of its own on vss,
* so it forms an off device from tail to vss.
*
* Strips are 0.29 um long (contacted diffusion) and 4.4 um wide, perimeter
* counted on all four sides. A strip shared by two fingers is split evenly
* between their devices. Per half this gives 18 drain strips
* (ad 22.968, pd 168.84) and 18 source strips (as 22.968, ps 168.84), the
* two end source strips being shared with the dummies.
*
* The cross-connection stays inside the cell. Half B's gates rise to a
* contacted poly bar under the tp rail (li1, met1 and met2) along the top
* edge, half A's drain strips join that rail in li1 and met1, and the tn rail
* along the bottom edge is its mirror image.
*
* Magic's extraction of the drawn cell on its own, with its four ports
* labelled, gives 7.8 fF between tp and tn, 13.1 fF from each of tp and tn
* to vss and 30.9 fF from each to tail. The benches simulate the extracted
* core, which carries them.
.subckt acavco_pair tp tn tail vss

* HALF A, drain tp
XMA tp tn tail vss sky130_fd_pr__nfet_01v8 w=158.4 l=0.15 nf=36 ad=22.968 as=22.968 pd=168.84 ps=168.84 ; start-up loop gain of 3 at ss_hot with every bank unit on; gm grows only as about W^0.3 here

* HALF B, drain tn
XMB tn tp tail vss sky130_fd_pr__nfet_01v8 w=158.4 l=0.15 nf=36 ad=22.968 as=22.968 pd=168.84 ps=168.84 ; mirror of half A

* DUMMIES
XMDA tail vss vss vss sky130_fd_pr__nfet_01v8 w=4.4 l=0.15 nf=1 ad=0.638 as=1.276 pd=4.69 ps=9.38 ; west end, beside half A's edge unit, evens out the edge stress
XMDB tail vss vss vss sky130_fd_pr__nfet_01v8 w=4.4 l=0.15 nf=1 ad=0.638 as=1.276 pd=4.69 ps=9.38 ; east end, beside half B's edge unit, mirror of XMDA

.ends acavco_pair
