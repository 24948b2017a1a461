# NMOS switches as dynamic-threshold devices, with each body on its gate
base = "../../../designs/pump2.toml"

[sizing]
nmos_body = "gate"
