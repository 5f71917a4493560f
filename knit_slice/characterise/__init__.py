"""Characterisation stage"""
