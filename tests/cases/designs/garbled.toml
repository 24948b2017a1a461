[request
kit = "sky130"
stages = 2
