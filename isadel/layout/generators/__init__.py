"""Generators of the drawn cells, one module each"""
