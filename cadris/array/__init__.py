"""The capacitor array"""
