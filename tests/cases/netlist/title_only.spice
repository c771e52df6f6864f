* Anonymous `circuit.Package`
