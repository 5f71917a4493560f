# no wire table
[bench]
name = "x"
