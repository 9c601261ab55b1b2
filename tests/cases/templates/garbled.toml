# re12 template with a unit written after the row height, which TOML cannot parse
name = "re12"

[row]
height = 4.08 um
site = "re12site"
site_width = 0.46
flip = true
