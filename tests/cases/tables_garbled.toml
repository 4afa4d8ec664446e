# Device tables in a file that is not TOML
kit = "ihp-sg13g2"
w_um = 10.0
ng = 
corners = ["tt"
