# A design whose base file does not exist
base = "absent.toml"
