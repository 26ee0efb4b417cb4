"""Sizing from the device tables"""
