"""Analytical models of the PFAL gate and its power clock"""
