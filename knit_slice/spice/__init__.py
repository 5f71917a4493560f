"""SPICE stage: decks, runs, measurements and corners"""
