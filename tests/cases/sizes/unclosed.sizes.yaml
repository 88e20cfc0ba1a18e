cells: [unclosed
