* The buffer's 20 pF load (architecture.md, "Benches"): 12 equal kit MIM capacitors on vref,
* each 28.72 x 28.72 um (at most 30 x 30 um a device), C = 2 fF/um2 * (W + 0.15) * (L + 0.15)
* = 1.667 pF at the nominal cap corner. Hand-written; included by the benches.
xcl1 vref 0 sky130_fd_pr__cap_mim_m3_1 w=28.72 l=28.72
xcl2 vref 0 sky130_fd_pr__cap_mim_m3_1 w=28.72 l=28.72
xcl3 vref 0 sky130_fd_pr__cap_mim_m3_1 w=28.72 l=28.72
xcl4 vref 0 sky130_fd_pr__cap_mim_m3_1 w=28.72 l=28.72
xcl5 vref 0 sky130_fd_pr__cap_mim_m3_1 w=28.72 l=28.72
xcl6 vref 0 sky130_fd_pr__cap_mim_m3_1 w=28.72 l=28.72
xcl7 vref 0 sky130_fd_pr__cap_mim_m3_1 w=28.72 l=28.72
xcl8 vref 0 sky130_fd_pr__cap_mim_m3_1 w=28.72 l=28.72
xcl9 vref 0 sky130_fd_pr__cap_mim_m3_1 w=28.72 l=28.72
xcl10 vref 0 sky130_fd_pr__cap_mim_m3_1 w=28.72 l=28.72
xcl11 vref 0 sky130_fd_pr__cap_mim_m3_1 w=28.72 l=28.72
xcl12 vref 0 sky130_fd_pr__cap_mim_m3_1 w=28.72 l=28.72
