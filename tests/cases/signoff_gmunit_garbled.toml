[[spec]]
name = "gmunit_comp"
figure = "gmunit.comp_db"
min = -0.5
max = 0.5
[[spec]
