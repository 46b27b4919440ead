* one device of a sizes test case
* {{ generated }}
X1 d g s b {{ fet(device) }}
