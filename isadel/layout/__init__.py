"""Layout of the delay lines"""
