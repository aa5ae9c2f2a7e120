# A kit table with a rule that has no citation and a rule off the nm grid
name = "uncited"
grid_um = 0.005
dbu_um = 0.001
[rules]
poly_width = { value = 0.15 }
diff_width = { value = 0.1502, cite = "made-up rule for the test" }
