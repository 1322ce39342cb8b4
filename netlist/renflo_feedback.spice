* renflo_feedback: Rin and Rf of both sides from 20 kOhm units

.subckt renflo_feedback VSS AGND INP INN SUMP SUMN STAGEP STAGEN

* Rin is 0.25% short of Rf/2 to absorb the build-out loss into 20 kOhm,
* and the INP leg a further 100 ohm short to make up for the source
xrinp INP SUMP VSS sky130_fd_pr__res_high_po w=2 l=120.98
xrinn INN SUMN VSS sky130_fd_pr__res_high_po w=2 l=121.59

* Rf, two units each, crossed so that Vod = +2 Vemf
* 40 kOhm rather than 10: a leg grounded at VSS has to sink the Rf current through its
* NMOS in triode, and whatever it can't sink goes out through the build-out.
xrfp1 STAGEN rfp VSS sky130_fd_pr__res_high_po w=2 l=121.9
xrfp2 rfp SUMP VSS sky130_fd_pr__res_high_po w=2 l=121.9
xrfn1 STAGEP rfn VSS sky130_fd_pr__res_high_po w=2 l=121.9
xrfn2 rfn SUMN VSS sky130_fd_pr__res_high_po w=2 l=121.9

* summing-node returns to AGND, one 20 kOhm unit each
* They lower the feedback factor from 1/3 to 1/5, which brings the differential
* crossover down to about 1.4 MHz, where a clip entry steers Gm1 slowly enough for
* Gm2 to follow, and they pull the summing nodes toward AGND when a grounded leg and
* an over-range input would otherwise push them out of the PMOS pair's range. Their
* return is AGND, so they carry no current at rest and their mismatch adds no offset.
xrgp SUMP AGND VSS sky130_fd_pr__res_high_po w=2 l=121.9
xrgn SUMN AGND VSS sky130_fd_pr__res_high_po w=2 l=121.9

.ends renflo_feedback
