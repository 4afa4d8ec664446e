# Bias points in a file that is not TOML
kit = "ihp-sg13g2"
[[point]
name = "nmos_op"
