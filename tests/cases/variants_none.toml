kit = "ihp-sg13g2"
released = "base"
