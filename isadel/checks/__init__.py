"""Project layout checks"""
