# re12 template whose site name has no closing quote
name = "re12"

[row]
height = 4.08
site = "re12site
site_width = 0.46
flip = true
