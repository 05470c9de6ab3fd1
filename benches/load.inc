* buffer load: {cload} as twelve equal kit MIM capacitors, 20 pF unless a row sets it
* side sqrt(cload/12/2 fF) - 0.15 um: 6.3 um at 1 pF, 28.7 um at 20 pF
.param cload=20e-12
xcl1 vref 0 sky130_fd_pr__cap_mim_m3_1 w={sqrt(cload/24e-15)-0.15} l={sqrt(cload/24e-15)-0.15}
xcl2 vref 0 sky130_fd_pr__cap_mim_m3_1 w={sqrt(cload/24e-15)-0.15} l={sqrt(cload/24e-15)-0.15}
xcl3 vref 0 sky130_fd_pr__cap_mim_m3_1 w={sqrt(cload/24e-15)-0.15} l={sqrt(cload/24e-15)-0.15}
xcl4 vref 0 sky130_fd_pr__cap_mim_m3_1 w={sqrt(cload/24e-15)-0.15} l={sqrt(cload/24e-15)-0.15}
xcl5 vref 0 sky130_fd_pr__cap_mim_m3_1 w={sqrt(cload/24e-15)-0.15} l={sqrt(cload/24e-15)-0.15}
xcl6 vref 0 sky130_fd_pr__cap_mim_m3_1 w={sqrt(cload/24e-15)-0.15} l={sqrt(cload/24e-15)-0.15}
xcl7 vref 0 sky130_fd_pr__cap_mim_m3_1 w={sqrt(cload/24e-15)-0.15} l={sqrt(cload/24e-15)-0.15}
xcl8 vref 0 sky130_fd_pr__cap_mim_m3_1 w={sqrt(cload/24e-15)-0.15} l={sqrt(cload/24e-15)-0.15}
xcl9 vref 0 sky130_fd_pr__cap_mim_m3_1 w={sqrt(cload/24e-15)-0.15} l={sqrt(cload/24e-15)-0.15}
xcl10 vref 0 sky130_fd_pr__cap_mim_m3_1 w={sqrt(cload/24e-15)-0.15} l={sqrt(cload/24e-15)-0.15}
xcl11 vref 0 sky130_fd_pr__cap_mim_m3_1 w={sqrt(cload/24e-15)-0.15} l={sqrt(cload/24e-15)-0.15}
xcl12 vref 0 sky130_fd_pr__cap_mim_m3_1 w={sqrt(cload/24e-15)-0.15} l={sqrt(cload/24e-15)-0.15}
