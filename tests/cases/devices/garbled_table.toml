kit = "sky130"
[[fit]]
model = "sky130_fd_pr__nfet_01v8_lvt"
kind = "nmos"
body = "source
length = 0.35
