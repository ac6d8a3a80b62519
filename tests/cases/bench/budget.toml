# two lines of a budget
total = 3

[[line]]
name = "build"
minutes = 1
steps = ["compile"]

[[line]]
name = "simulation"
minutes = 2
steps = ["bench a", "bench b"]
