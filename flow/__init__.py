"""Sequencer flow bench"""
