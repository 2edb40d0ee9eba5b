"""Suwara benches and their measurements"""
