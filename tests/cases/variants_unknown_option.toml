kit = "ihp-sg13g2"
released = "base"

[variants]
base = {fast_path = false}
qfg = {fast_path = true, fast_paths = true}
