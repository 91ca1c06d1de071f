Planted faults: patches that the fault checks apply to a copy of the project.
