"""Views of the central block: symbol, LEF, behavioural model and datasheet"""
