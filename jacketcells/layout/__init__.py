"""Placement and routing of blocks"""
