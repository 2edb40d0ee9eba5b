"""Suwara behavioural model"""
