# Project set-up: the kit's own rc, so symbols resolve from sg13g2_pr
source $env(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
