
# Case: a line that is not Python
def broken(:
    pass
