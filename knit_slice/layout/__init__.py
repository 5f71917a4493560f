"""Layout stage: kit rules, template, primitives and the slice frame"""
