# a line whose minutes are no number and an unclosed step list
total = 3

[[line]]
name = "build"
minutes = four
steps = ["compile"
