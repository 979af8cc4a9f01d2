"""Behavioural converter measurements"""
