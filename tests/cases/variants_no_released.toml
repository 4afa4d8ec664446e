kit = "ihp-sg13g2"

[variants]
base = {fast_path = false}
qfg = {fast_path = true}
