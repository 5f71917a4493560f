[project]
name = "knit-slice"
requires-python = 3.11
