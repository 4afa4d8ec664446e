kit = "ihp-sg13g2"
released = "dense"

[variants]
base = {fast_path = false}
qfg = {fast_path = true}
