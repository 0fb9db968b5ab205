"""The double-tail comparator"""
