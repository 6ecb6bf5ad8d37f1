"""Schematic and layout writers"""
