"""The central block: drivers, top-plate switches and the sar_core netlist"""
