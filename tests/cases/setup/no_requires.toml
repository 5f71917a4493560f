[project]
name = "knit-slice"
version = "0.1.0"
