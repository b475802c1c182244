# robrail: the kit's settings; the Makefile adds this folder for the leaf symbols
source $env(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
