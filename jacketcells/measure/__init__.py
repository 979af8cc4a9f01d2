"""Figures from bench output"""
