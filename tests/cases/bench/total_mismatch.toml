# lines that add up to 3 minutes under a total of 4
total = 4

[[line]]
name = "build"
minutes = 1
steps = ["compile"]

[[line]]
name = "simulation"
minutes = 2
steps = ["bench a", "bench b"]
