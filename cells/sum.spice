* Passive sum of the two integrator outputs into the comparator
.subckt sum y1p y1n y2p y2n sump sumn vdd vss
* One rhigh unit of 33.4 k (w 0.5 u, l 10.2 u) builds all three legs, so the
* 12 : 7 ratio of Rsum1 to Rsum2 holds over the sheet-resistance corners.
* Rsum1 / Rsum2 = tau2 / (1.5 T) = 1.71 sets the loop zero of the CIFF sum.

* Rsum1, 12 units (400 k), y1 side p
Xrsum1p1 y1p rsum1p_1 vss rhigh w=0.5u l=10.2u b=0
Xrsum1p2 rsum1p_1 rsum1p_2 vss rhigh w=0.5u l=10.2u b=0
Xrsum1p3 rsum1p_2 rsum1p_3 vss rhigh w=0.5u l=10.2u b=0
Xrsum1p4 rsum1p_3 rsum1p_4 vss rhigh w=0.5u l=10.2u b=0
Xrsum1p5 rsum1p_4 rsum1p_5 vss rhigh w=0.5u l=10.2u b=0
Xrsum1p6 rsum1p_5 rsum1p_6 vss rhigh w=0.5u l=10.2u b=0
Xrsum1p7 rsum1p_6 rsum1p_7 vss rhigh w=0.5u l=10.2u b=0
Xrsum1p8 rsum1p_7 rsum1p_8 vss rhigh w=0.5u l=10.2u b=0
Xrsum1p9 rsum1p_8 rsum1p_9 vss rhigh w=0.5u l=10.2u b=0
Xrsum1p10 rsum1p_9 rsum1p_10 vss rhigh w=0.5u l=10.2u b=0
Xrsum1p11 rsum1p_10 rsum1p_11 vss rhigh w=0.5u l=10.2u b=0
Xrsum1p12 rsum1p_11 sump vss rhigh w=0.5u l=10.2u b=0
* Rsum2, 7 units (233 k), y2 side p
Xrsum2p1 y2p rsum2p_1 vss rhigh w=0.5u l=10.2u b=0
Xrsum2p2 rsum2p_1 rsum2p_2 vss rhigh w=0.5u l=10.2u b=0
Xrsum2p3 rsum2p_2 rsum2p_3 vss rhigh w=0.5u l=10.2u b=0
Xrsum2p4 rsum2p_3 rsum2p_4 vss rhigh w=0.5u l=10.2u b=0
Xrsum2p5 rsum2p_4 rsum2p_5 vss rhigh w=0.5u l=10.2u b=0
Xrsum2p6 rsum2p_5 rsum2p_6 vss rhigh w=0.5u l=10.2u b=0
Xrsum2p7 rsum2p_6 sump vss rhigh w=0.5u l=10.2u b=0
* Rpus, 7 units (233 k) to VDD, lifts the comparator input CM to about 0.69 VDD
Xrpusp1 vdd rpusp_1 vss rhigh w=0.5u l=10.2u b=0
Xrpusp2 rpusp_1 rpusp_2 vss rhigh w=0.5u l=10.2u b=0
Xrpusp3 rpusp_2 rpusp_3 vss rhigh w=0.5u l=10.2u b=0
Xrpusp4 rpusp_3 rpusp_4 vss rhigh w=0.5u l=10.2u b=0
Xrpusp5 rpusp_4 rpusp_5 vss rhigh w=0.5u l=10.2u b=0
Xrpusp6 rpusp_5 rpusp_6 vss rhigh w=0.5u l=10.2u b=0
Xrpusp7 rpusp_6 sump vss rhigh w=0.5u l=10.2u b=0

* Rsum1, 12 units (400 k), y1 side n
Xrsum1n1 y1n rsum1n_1 vss rhigh w=0.5u l=10.2u b=0
Xrsum1n2 rsum1n_1 rsum1n_2 vss rhigh w=0.5u l=10.2u b=0
Xrsum1n3 rsum1n_2 rsum1n_3 vss rhigh w=0.5u l=10.2u b=0
Xrsum1n4 rsum1n_3 rsum1n_4 vss rhigh w=0.5u l=10.2u b=0
Xrsum1n5 rsum1n_4 rsum1n_5 vss rhigh w=0.5u l=10.2u b=0
Xrsum1n6 rsum1n_5 rsum1n_6 vss rhigh w=0.5u l=10.2u b=0
Xrsum1n7 rsum1n_6 rsum1n_7 vss rhigh w=0.5u l=10.2u b=0
Xrsum1n8 rsum1n_7 rsum1n_8 vss rhigh w=0.5u l=10.2u b=0
Xrsum1n9 rsum1n_8 rsum1n_9 vss rhigh w=0.5u l=10.2u b=0
Xrsum1n10 rsum1n_9 rsum1n_10 vss rhigh w=0.5u l=10.2u b=0
Xrsum1n11 rsum1n_10 rsum1n_11 vss rhigh w=0.5u l=10.2u b=0
Xrsum1n12 rsum1n_11 sumn vss rhigh w=0.5u l=10.2u b=0
* Rsum2, 7 units (233 k), y2 side n
Xrsum2n1 y2n rsum2n_1 vss rhigh w=0.5u l=10.2u b=0
Xrsum2n2 rsum2n_1 rsum2n_2 vss rhigh w=0.5u l=10.2u b=0
Xrsum2n3 rsum2n_2 rsum2n_3 vss rhigh w=0.5u l=10.2u b=0
Xrsum2n4 rsum2n_3 rsum2n_4 vss rhigh w=0.5u l=10.2u b=0
Xrsum2n5 rsum2n_4 rsum2n_5 vss rhigh w=0.5u l=10.2u b=0
Xrsum2n6 rsum2n_5 rsum2n_6 vss rhigh w=0.5u l=10.2u b=0
Xrsum2n7 rsum2n_6 sumn vss rhigh w=0.5u l=10.2u b=0
* Rpus, 7 units (233 k) to VDD, lifts the comparator input CM to about 0.69 VDD
Xrpusn1 vdd rpusn_1 vss rhigh w=0.5u l=10.2u b=0
Xrpusn2 rpusn_1 rpusn_2 vss rhigh w=0.5u l=10.2u b=0
Xrpusn3 rpusn_2 rpusn_3 vss rhigh w=0.5u l=10.2u b=0
Xrpusn4 rpusn_3 rpusn_4 vss rhigh w=0.5u l=10.2u b=0
Xrpusn5 rpusn_4 rpusn_5 vss rhigh w=0.5u l=10.2u b=0
Xrpusn6 rpusn_5 rpusn_6 vss rhigh w=0.5u l=10.2u b=0
Xrpusn7 rpusn_6 sumn vss rhigh w=0.5u l=10.2u b=0

* sum node wiring to the comparator, estimated
Xwirep sump vss cparasitic c=10f
Xwiren sumn vss cparasitic c=10f
.ends sum
