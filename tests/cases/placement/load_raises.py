
# Case: the script fails while it is loaded
raise RuntimeError("placement table unreadable")
