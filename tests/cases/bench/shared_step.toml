# one step counted against two lines
total = 3

[[line]]
name = "build"
minutes = 1
steps = ["compile", "bench b"]

[[line]]
name = "simulation"
minutes = 2
steps = ["bench a", "bench b"]
