# not TOML at all: a SPICE line in place of a stick description
XMN Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
