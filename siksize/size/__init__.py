"""Sizing flow"""
